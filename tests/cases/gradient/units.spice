* the sixteen signal units of the extracted core, a dummy and a small MIM
.subckt mdac1_core s1p s1n hap han hbp hbn bka_tp bka_tn bka_fp bka_fn bka_dp bka_dn bkb_tp bkb_tn bkb_fp bkb_fn bkb_dp bkb_dn vss gnp
X1 s1p hap sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 s1p hap sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X3 s1p hbp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 s1p hbp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X5 s1n han sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X6 s1n han sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X7 s1n hbn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X8 s1n hbn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X9 bka_tp bka_fp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X10 bka_tp bka_dp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X11 bka_tn bka_fn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X12 bka_tn bka_dn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X13 bkb_tp bkb_fp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X14 bkb_tp bkb_dp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X15 bkb_tn bkb_fn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X16 bkb_tn bkb_dn sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X17 vss vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X18 gnp vss sky130_fd_pr__cap_mim_m3_1 l=8.7 w=8.7
C1 bka_tp bka_fp 43f
.ends mdac1_core
