* cascode gain boosters

.subckt boost_n vdd vss in ref out bias
* tail at twice ibias
XT tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* regular pmos: its high Vsg lifts the output range above the lvt cascode gate
XA out in tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XB mir ref tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* mirror load
XC mir mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD out mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends boost_n

.subckt boost_p vdd vss in ref out bias
* tail at ibias
XT tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* regular nmos, its drain sits on an lvt diode well above the tail
XA da in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB db ref tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* lvt diodes leave the pair 0.3 V of drain headroom at ss_cold
XC da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XD db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* mirrored output swings to both rails, below the pair's source if needed
XE out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XF dn da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XG dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XH out dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends boost_p
