* constant-gm bias

.subckt bias vdd vss ib1 ib2

* core
* L = 2 for matching
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* four times MN1, so I = 0.5 / (beta1 R^2)
XMN2 pbias nbias res vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* L = 2 holds the copies within 1% from 0.5 to 0.8 V at the pins
XMP1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* about 9 kohm for 10 uA at tt; 1.41 is a standard width of the kit
XR1 res vss vss sky130_fd_pr__res_high_po w=1.41 l=38.5

* outputs
* copies of MP2
* OTA1 takes 1.5 times MP2, 15 uA at tt: its amplify settling and finite gain
* set the residue error at ss_hot, and 10 uA left 0.50 mV there.
XMO1 ib1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
* 10 uA at tt, 7.0 at ss_cold, 15.5 at ff_hot
XMO2 ib2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* start-up
* While nbias is low, start is pulled up and MS1 drags pbias down, which
* turns the core on. Once nbias is up, MS3 holds start within 1 mV of ground,
* MS1 is off (under 25 pA) and the sense leg carries 2 to 80 nA.
XMS1 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* weak and gated by nbias
XMS2 start nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* many times stronger than MS2 once nbias passes its threshold
XMS3 start nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends bias
