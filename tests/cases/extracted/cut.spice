.subckt mdac1_core s1p s1n out1p out1n amp1p amp1n vss
C1 s1p out1p 0.1f
