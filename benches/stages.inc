* foyfront both stages in one static phase, for the loop benches (stability, the model's loops)

* both stages, ending in one static phase
* p2 = 0: stage 1 samples with OTA1 in unity feedback and bank B across it,
* bank A unfolds into stage 2, stage 2 amplifies into the back end.
* p2 = 1: stage 1 amplifies onto bank A, bank B is reset,
* stage 2 idles in unity feedback behind Cos with its summing node on vcm.
* The OTA outputs (amp1, amp2) come out to the probes apart from the network
* side (net1, net2), which carries the banks, the autozero switches and the
* loads, and each booster output (b) comes out apart from its cascode gate (g).
* Both DACs sit on their middle level. Each copy has its own references and
* input, so both copies can be driven at once.
.subckt stages vdd vss clock amp1p amp1n net1p net1n amp2p amp2n net2p net2n
+ b1pp b1pn b1np b1nn g1pp g1pn g1np g1nn b2pp b2pn b2np b2nn g2pp g2pn g2np g2nn p2=0

* references and input, 10 ohm and 1 nF at each reference, 25 ohm a side
Vrp refps vss 1.2
Rrp refps refp 10
Crp refp vss 1n
Vrn refns vss 0.6
Rrn refns refn 10
Crn refn vss 1n
Vcm vcms vss 0.9
Rcm vcms vcm 10
Ccm vcm vss 1n
Vinp vinps vss 0.9
Rvp vinps vinp 25
Vinn vinns vss 0.9
Rvn vinns vinn 25

* controls
Bpre pre vss V = v(clock) < 0.5 ? {vdd} : 0
Bpreb preb vss V = {vdd} - v(pre)
Bph2 ph2 vss V = v(clock) < 0.5 ? 0 : (v(clock) < 0.7 ? {vdd*(1 - p2)} : {vdd*p2})
Bph1 ph1 vss V = {vdd} - v(ph2)
Brun run vss V = v(ph1) - v(pre)
Brunb runb vss V = {vdd} - v(run)
Bidle idle vss V = v(ph2) + v(pre)
Bidleb idleb vss V = {vdd} - v(idle)

Xbias vdd vss ib1 ib2 bias
Xlad refp refn tp tn vss ladder

* stage 1
Xcore vdd vss vinp vinn refp refn vcm ib1
+ amp1p amp1n net1p net1n s2p s2n net2p net2n dac2p dac2n
+ ph1 ph2 ph1 ph2 ph2 ph1
+ ph2 ph1 ph2 ph1 run runb pre preb
+ run runb run runb vss vdd idle idleb
+ vss vdd ph2 ph1 vss vdd pre preb
+ b1pp b1pn b1np b1nn g1pp g1pn g1np g1nn mdac1_core

* stage-2 comparators on the stage-1 output, in reset
Xsub2 vdd vss net1p net1n tp tn vss c2h c2l subadc

* stage 2
Xmdac2 vdd vss refp refn vcm ib2 s2p s2n amp2p amp2n net2p net2n dac2p dac2n
+ ph1 ph2 ph2 ph1 idle idleb idle idleb
+ vss vdd run runb vss vdd pre preb
+ b2pp b2pn b2np b2nn g2pp g2pn g2np g2nn mdac2

* back end, 0.25 pF a side, tracking while stage 2 amplifies
Xbtp net2p betp run runb vdd vss tg_m
Xbtn net2n betn run runb vdd vss tg_m
XCbp betp bebp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbn betn bebn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMbbp bebp run vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMbbn bebn run vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends stages
