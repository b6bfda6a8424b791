.subckt core d g s b
X0 d g s sky130_fd_pr__nfet_01v8
.ends core
