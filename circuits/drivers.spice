* switch drivers

.subckt drv_inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends drv_inv

* The sequencer sends every control in both polarities, and each output is
* one inverter on the opposite polarity. Both inverters of a pair switch on
* the same bridge event, so the pair crosses together.
* An inverter has about 1 um of nfet for every 5 um2 of switch gate that it
* drives, and the complement drives the pfets, twice the gate. The largest
* inverter input is 36 um of gate (about 60 fF), which the sequencer's output
* buffers must drive with the bridges' 0.1 ns edges.
.subckt drivers vdd vss
+ phi1_in phi1e_in phi2_in a1t_in a1b_in a2_in ar_in b1t_in b1b_in b2_in br_in az2_in rs2_in pre_in
+ sel1p_in sel10_in sel1n_in sel2p_in sel20_in sel2n_in
+ phi1b_in phi1eb_in phi2b_in a1tb_in a1bb_in a2b_in arb_in b1tb_in b1bb_in b2b_in brb_in az2b_in rs2b_in preb_in
+ sel1pb_in sel10b_in sel1nb_in sel2pb_in sel20b_in sel2nb_in
+ lat1b_in lat2b_in beb_in
+ phi1 phi1e phi2 a1t a1b a2 ar b1t b1b b2 br az2 rs2 pre
+ sel1p sel10 sel1n sel2p sel20 sel2n
+ phi1b phi1eb phi2b a1tb a1bb a2b arb b1tb b1bb b2b brb az2b rs2b preb
+ sel1pb sel10b sel1nb sel2pb sel20b sel2nb
+ lat1 lat2 be

* input gates and OTA phases
Xphi1 phi1b_in phi1 vdd vss drv_inv wn=6 wp=12
Xphi1b phi1_in phi1b vdd vss drv_inv wn=12 wp=24
Xphi2 phi2b_in phi2 vdd vss drv_inv wn=4 wp=8
Xphi2b phi2_in phi2b vdd vss drv_inv wn=8 wp=16

* stage-1 autozero
* The tee's turn-off leaves charge on the summing node, and the balance of its
* nfets and pfets sets most of the stage-1 gain error, so these two are sized
* for that balance and not by the rule above. Stronger inverters with 0.1 ns
* edges doubled the error.
Xphi1e phi1eb_in phi1e vdd vss drv_inv wn=6 wp=12
Xphi1eb phi1e_in phi1eb vdd vss drv_inv wn=8 wp=16

* bank A
Xa1t a1tb_in a1t vdd vss drv_inv wn=2 wp=4
Xa1tb a1t_in a1tb vdd vss drv_inv wn=4 wp=8
Xa1b a1bb_in a1b vdd vss drv_inv wn=4 wp=8
Xa1bb a1b_in a1bb vdd vss drv_inv wn=8 wp=16
Xa2 a2b_in a2 vdd vss drv_inv wn=5 wp=10
Xa2b a2_in a2b vdd vss drv_inv wn=10 wp=20
Xar arb_in ar vdd vss drv_inv wn=5 wp=10
Xarb ar_in arb vdd vss drv_inv wn=10 wp=20

* bank B
Xb1t b1tb_in b1t vdd vss drv_inv wn=2 wp=4
Xb1tb b1t_in b1tb vdd vss drv_inv wn=4 wp=8
Xb1b b1bb_in b1b vdd vss drv_inv wn=4 wp=8
Xb1bb b1b_in b1bb vdd vss drv_inv wn=8 wp=16
Xb2 b2b_in b2 vdd vss drv_inv wn=5 wp=10
Xb2b b2_in b2b vdd vss drv_inv wn=10 wp=20
Xbr brb_in br vdd vss drv_inv wn=5 wp=10
Xbrb br_in brb vdd vss drv_inv wn=10 wp=20

* stage 2 and CMFB precharge
Xaz2 az2b_in az2 vdd vss drv_inv wn=2 wp=4
Xaz2b az2_in az2b vdd vss drv_inv wn=4 wp=8
Xrs2 rs2b_in rs2 vdd vss drv_inv wn=2 wp=4
Xrs2b rs2_in rs2b vdd vss drv_inv wn=4 wp=8
Xpre preb_in pre vdd vss drv_inv wn=1 wp=2
Xpreb pre_in preb vdd vss drv_inv wn=1 wp=2

* DAC selects
Xsel1p sel1pb_in sel1p vdd vss drv_inv wn=3 wp=6
Xsel1pb sel1p_in sel1pb vdd vss drv_inv wn=6 wp=12
Xsel10 sel10b_in sel10 vdd vss drv_inv wn=3 wp=6
Xsel10b sel10_in sel10b vdd vss drv_inv wn=6 wp=12
Xsel1n sel1nb_in sel1n vdd vss drv_inv wn=3 wp=6
Xsel1nb sel1n_in sel1nb vdd vss drv_inv wn=6 wp=12
Xsel2p sel2pb_in sel2p vdd vss drv_inv wn=2 wp=4
Xsel2pb sel2p_in sel2pb vdd vss drv_inv wn=4 wp=8
Xsel20 sel20b_in sel20 vdd vss drv_inv wn=2 wp=4
Xsel20b sel20_in sel20b vdd vss drv_inv wn=4 wp=8
Xsel2n sel2nb_in sel2n vdd vss drv_inv wn=2 wp=4
Xsel2nb sel2n_in sel2nb vdd vss drv_inv wn=4 wp=8

* comparator clocks and back-end phase, one polarity each, from their complements
Xlat1 lat1b_in lat1 vdd vss drv_inv wn=2 wp=4
Xlat2 lat2b_in lat2 vdd vss drv_inv wn=2 wp=4
Xbe beb_in be vdd vss drv_inv wn=3 wp=6

.ends drivers
