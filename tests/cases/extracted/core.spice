* small extracted core for the coupling reader
.subckt other s1p out1p
C0 s1p out1p 9f
.ends other
.subckt mdac1_core s1p s1n out1p out1n amp1p amp1n vss
X0 out1p g s1p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 s1p vss 12f
C2 s1p out1p 0.1f
C3 s1p__1 out1p__2 2e-16
C4 amp1p s1p__2 0.05f
C5 s1n out1n 0.15f
C6 s1n amp1n
+ 0.3f
C7 s1n s1n__1 4f
C8 s1p out1n 1f
.ends mdac1_core
