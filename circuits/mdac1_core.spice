* foyfront stage-1 MDAC core: OTA1, Cs1, banks A and B, and their switches

.subckt mdac1_core vdd vss vinp vinn refp refn vcm ibias
+ amp1p amp1n out1p out1n s2p s2n out2p out2n dac2p dac2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b
+ a1t a1tb a1b a1bb a2 a2b ar arb
+ b1t b1tb b1b b1bb b2 b2b br brb
+ selp selpb sel0 sel0b seln selnb pre preb
+ bopp bopn bonp bonn gpp gpn gnp gnn

* amplifier
* The p-side summing node drives the inverting input, so the bank and the
* autozero switch close negative feedback on the same side.
* Its outputs amp1 are ports of their own, joined to the network side out1
* outside the core, so a bench can open the loop in the extracted netlist.
Xota vdd vss s1n s1p amp1p amp1n ibias vcm phi1 phi1b phi2 phi2b pre preb
+ bopp bopn bonp bonn gpp gpn gnp gnn ota1

* autozero, OTA1 in unity feedback until tick 6.5
Xaz1p s1p out1p vcm phi1e phi1eb vdd vss tg_tee
Xaz1n s1n out1n vcm phi1e phi1eb vdd vss tg_tee

* input gates
Xinap vinp hap phi1 phi1b vdd vss tg_l
Xinbp vinp hbp phi1 phi1b vdd vss tg_l
Xinan vinn han phi1 phi1b vdd vss tg_l
Xinbn vinn hbn phi1 phi1b vdd vss tg_l

* Cs1, four 0.98 pF units a side, top plates on the summing node
* 22 um square gives 0.98 pF; each unit is its own instance for mismatch
XCsa1p s1p hap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsa2p s1p hap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb1p s1p hbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb2p s1p hbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsa1n s1n han sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsa2n s1n han sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb1n s1n hbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb2n s1n hbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DAC1, half a takes the level and half b returns to vcm
* The a half moves by Vref/2 differentially for one digit, because Cs1/Cb = 2.
Xdpp hap refp selp selpb vdd vss tg_l
Xd0p hap vcm sel0 sel0b vdd vss tg_l
Xdnp hap refn seln selnb vdd vss tg_l
Xdpn han refn selp selpb vdd vss tg_l
Xd0n han vcm sel0 sel0b vdd vss tg_l
Xdnn han refp seln selnb vdd vss tg_l
Xdbp hbp vcm phi2 phi2b vdd vss tg_l
Xdbn hbn vcm phi2 phi2b vdd vss tg_l

* The bank plates are nets of the core, so a bench probes them by the same
* name in the schematic and in the extracted netlist.

* bank A
Xbka vdd vss vcm s1p s1n out1p out1n s2p s2n out2p out2n dac2p dac2n
+ a1t a1tb a1b a1bb a2 a2b ar arb bka_tp bka_tn bka_fp bka_fn bka_dp bka_dn bank

* bank B
Xbkb vdd vss vcm s1p s1n out1p out1n s2p s2n out2p out2n dac2p dac2n
+ b1t b1tb b1b b1bb b2 b2b br brb bkb_tp bkb_tn bkb_fp bkb_fn bkb_dp bkb_dn bank
.ends mdac1_core

* one compound capacitor network, both sides
* Stage 1: both halves sit across OTA1. Stage 2: the f half goes to the OTA2
* output and the d half to the DAC2 node, with the tops on the stage-2 summing node.
.subckt bank vdd vss vcm s1p s1n out1p out1n s2p s2n out2p out2n dac2p dac2n
+ c1t c1tb c1b c1bb c2 c2b cr crb tp tn fp fn dp dn

* units, 0.98 pF each
XCfp tp fp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCdp tp dp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCfn tn fn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCdn tn dn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* stage 1
Xs1tp tp s1p c1t c1tb vdd vss tg_m
Xs1tn tn s1n c1t c1tb vdd vss tg_m
Xs1fp fp out1p c1b c1bb vdd vss tg_m
Xs1dp dp out1p c1b c1bb vdd vss tg_m
Xs1fn fn out1n c1b c1bb vdd vss tg_m
Xs1dn dn out1n c1b c1bb vdd vss tg_m

* stage 2
Xs2tp tp s2p c2 c2b vdd vss tg_m
Xs2tn tn s2n c2 c2b vdd vss tg_m
Xs2fp fp out2p c2 c2b vdd vss tg_m
Xs2fn fn out2n c2 c2b vdd vss tg_m
Xs2dp dp dac2p c2 c2b vdd vss tg_m
Xs2dn dn dac2n c2 c2b vdd vss tg_m

* reset to vcm
Xrtp tp vcm cr crb vdd vss tg_m
Xrfp fp vcm cr crb vdd vss tg_m
Xrdp dp vcm cr crb vdd vss tg_m
Xrtn tn vcm cr crb vdd vss tg_m
Xrfn fn vcm cr crb vdd vss tg_m
Xrdn dn vcm cr crb vdd vss tg_m
.ends bank
