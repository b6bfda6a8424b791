* foyfront threshold ladder

.subckt ladder refp refn tp tn vss
* eight 100-square segments: 263 kohm at tt, 220 kohm at ff and -40 C, so under 2.8 uA
XR1 refp tap7 vss sky130_fd_pr__res_high_po w=1 l=100
XR2 tap7 tap6 vss sky130_fd_pr__res_high_po w=1 l=100
XR3 tap6 tp vss sky130_fd_pr__res_high_po w=1 l=100
XR4 tp tap4 vss sky130_fd_pr__res_high_po w=1 l=100
XR5 tap4 tn vss sky130_fd_pr__res_high_po w=1 l=100
XR6 tn tap2 vss sky130_fd_pr__res_high_po w=1 l=100
XR7 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=100
XR8 tap1 refn vss sky130_fd_pr__res_high_po w=1 l=100

* tap decoupling
* 1.8 pF holds the taps within 2.5 mV at every decision of four comparators.
* The taps see about 60 kohm, so a kick takes 110 ns to fade and only the
* capacitor keeps it small.
XCP tp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN tn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ladder
