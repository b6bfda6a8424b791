* three fingers of one device, one drawn the other way round, and neighbours that must stay apart
.subckt core d g s b c
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=2 l=0.5
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=1 ps=4 w=2 l=0.5
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=3 as=0.7 ps=3
+ w=2 l=0.5
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.5
X4 d c s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X5 d g s b sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X6 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 d s 1.5f
.ends core
