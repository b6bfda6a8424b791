* switch drivers

.subckt drv_l in out outb vdd vss

* input stage
* small load on the sequencer's bridge
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* out path
* An always-on pass gate takes the place of the outb path's middle inverter,
* so out and outb cross within 0.07 ns of each other at every corner.
* as slow as the 2/4 inverter it stands in for
XNT n1 vdd n1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPT n1 vss n1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.27 ns edges into phi1's 0.2 pF at ss_hot
XN3 out n1d vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XP3 out n1d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

* outb path
* fanout 3 into the last stage
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XN4 outb n2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XP4 outb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
.ends drv_l

.subckt drv_m in out outb vdd vss

* input stage
* small load on the sequencer's bridge
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* out path
* An always-on pass gate takes the place of the outb path's middle inverter,
* so out and outb cross within 0.07 ns of each other at every corner.
* as slow as the 1.5/3 inverter it stands in for
XNT n1 vdd n1d vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XPT n1 vss n1d vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* 0.27 ns edges into six tg_m at ss_hot
XN3 out n1d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XP3 out n1d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* outb path
* fanout 2 into the last stage
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XN4 outb n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XP4 outb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends drv_m

.subckt drivers vdd vss phi1_in phi1e_in phi2_in a1t_in a1b_in a2_in ar_in b1t_in b1b_in b2_in br_in az2_in rs2_in lat1_in lat2_in be_in pre_in phi1 phi1b phi1e phi1eb phi2 phi2b a1t a1tb a1b a1bb a2 a2b ar arb b1t b1tb b1b b1bb b2 b2b br brb az2 az2b rs2 rs2b lat1 lat1b lat2 lat2b be beb pre preb

* phases and comparator clocks
Xphi1 phi1_in phi1 phi1b vdd vss drv_l
Xphi1e phi1e_in phi1e phi1eb vdd vss drv_l
Xphi2 phi2_in phi2 phi2b vdd vss drv_l
Xlat1 lat1_in lat1 lat1b vdd vss drv_l
Xlat2 lat2_in lat2 lat2b vdd vss drv_l

* bank A
Xa1t a1t_in a1t a1tb vdd vss drv_m
Xa1b a1b_in a1b a1bb vdd vss drv_m
Xa2 a2_in a2 a2b vdd vss drv_m
Xar ar_in ar arb vdd vss drv_m

* bank B
Xb1t b1t_in b1t b1tb vdd vss drv_m
Xb1b b1b_in b1b b1bb vdd vss drv_m
Xb2 b2_in b2 b2b vdd vss drv_m
Xbr br_in br brb vdd vss drv_m

* stage 2 and back end
Xaz2 az2_in az2 az2b vdd vss drv_m
Xrs2 rs2_in rs2 rs2b vdd vss drv_m
Xbe be_in be beb vdd vss drv_m
Xpre pre_in pre preb vdd vss drv_m

.ends drivers
