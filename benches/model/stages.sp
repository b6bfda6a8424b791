foyfront stage transfers: both stages and their banks with forced digits
.include circuits/tg.spice
.include circuits/ota1.spice
.include circuits/ota2.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/mdac1_core.spice
.include circuits/mdac2.spice
.include circuits/subadc.spice
.include circuits/ladder.spice
.include circuits/bias.spice
.include circuits/drivers.spice

* Every control comes from the sequencer's own timeline, taken from Icarus
* with the comparator decisions forced, as a source with the bridge's 0.1 ns
* edges into the transistor drivers. The schedule file holds those sources,
* the input staircase and the stop time.
.include schedule.inc

* supplies and references, 10 ohm and 1 nF at each reference pin
Vdd vddsrc 0 pwl(0 0 20n {vdd})
Rdd vddsrc vdd 0.1
Vrp refpsrc 0 pwl(0 0 20n 1.2)
Rrp refpsrc refp 10
Crp refp 0 1n
Vrn refnsrc 0 pwl(0 0 20n 0.6)
Rrn refnsrc refn 10
Crn refn 0 1n
Vcm vcmsrc 0 pwl(0 0 20n 0.9)
Rcm vcmsrc vcm 10
Ccm vcm 0 1n

* input, 25 ohm a side
Rvp vinpsrc vinp 25
Rvn vinnsrc vinn 25

* switch drivers
Xdrv vdd 0 seq_phi1 seq_phi1e seq_phi2 seq_a1t seq_a1b seq_a2 seq_ar seq_b1t seq_b1b
+ seq_b2 seq_br seq_az2 seq_rs2 seq_pre seq_sel1p seq_sel10 seq_sel1n seq_sel2p
+ seq_sel20 seq_sel2n seq_phi1b seq_phi1eb seq_phi2b seq_a1tb seq_a1bb seq_a2b seq_arb
+ seq_b1tb seq_b1bb seq_b2b seq_brb seq_az2b seq_rs2b seq_preb seq_sel1pb seq_sel10b
+ seq_sel1nb seq_sel2pb seq_sel20b seq_sel2nb seq_lat1b seq_lat2b seq_beb
+ phi1 phi1e phi2 a1t a1b a2 ar b1t b1b b2 br az2 rs2 pre sel1p sel10 sel1n sel2p sel20
+ sel2n phi1b phi1eb phi2b a1tb a1bb a2b arb b1tb b1bb b2b brb az2b rs2b preb sel1pb
+ sel10b sel1nb sel2pb sel20b sel2nb lat1 lat2 be_sample drivers

* bias and thresholds
Xbias vdd 0 ib1 ib2 bias
Xlad refp refn tp tn 0 ladder

* stage 1
Xmdac1 vdd 0 vinp vinn refp refn vcm ib1
+ out1p out1n out1p out1n s2p s2n resp resn dac2p dac2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b
+ a1t a1tb a1b a1bb a2 a2b ar arb
+ b1t b1tb b1b b1bb b2 b2b br brb
+ sel1p sel1pb sel10 sel10b sel1n sel1nb pre preb
+ g1pp g1pn g1np g1nn g1pp g1pn g1np g1nn mdac1_core

* stage-2 comparators, which kick out1 at tick 11; their decisions are not used
Xsub2 vdd 0 out1p out1n tp tn lat2 c2h c2l subadc

* stage 2
Xmdac2 vdd 0 refp refn vcm ib2 s2p s2n resp resn resp resn dac2p dac2n
+ phi1 phi1b phi2 phi2b az2 az2b rs2 rs2b
+ sel2p sel2pb sel20 sel20b sel2n sel2nb pre preb
+ g2pp g2pn g2np g2nn g2pp g2pn g2np g2nn mdac2

* back end: 0.25 pF a side, bottom-plate sampled at the fall of be_sample
XMb1p bd1 be_sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb1n bd1 be_sample 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2p bel bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb2n bel bd1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3p belb bel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb3n belb bel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbtp resp betp bel belb vdd 0 tg_m
Xbtn resn betn bel belb vdd 0 tg_m
XCbp betp bebp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbn betn bebn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMbbp bebp be_sample vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMbbn bebn be_sample vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

.options klu
.tran 0.5n {tstop} uic

.control
set num_threads=1
save vinpsrc vinnsrc refpsrc refnsrc out1p out1n resp resn betp bebp betn bebn be_sample
+ a1t b1t xmdac1.s1p xmdac1.s1n
+ xmdac1.bka_tp xmdac1.bka_tn xmdac1.bka_fp xmdac1.bka_fn xmdac1.bka_dp xmdac1.bka_dn
+ xmdac1.bkb_tp xmdac1.bkb_tn xmdac1.bkb_fp xmdac1.bkb_fn xmdac1.bkb_dp xmdac1.bkb_dn
run
set filetype=binary
write stages.raw
.endc
.end
