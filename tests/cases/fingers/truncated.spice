.subckt core d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5
