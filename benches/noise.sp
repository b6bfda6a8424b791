foyfront input-referred thermal noise, an estimate from .noise of each phase
.include circuits/tg.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/ota1.spice
.include circuits/ota2.spice
.include circuits/mdac1_core.spice
.include circuits/mdac2.spice
.include circuits/subadc.spice
.include circuits/ladder.spice
.include circuits/bias.spice

* ngspice has no periodic noise analysis. Each phase that freezes noise on a
* capacitor is held as a static circuit of the cells, its .noise integrated
* from 100 kHz to 10 GHz on the charge that the phase leaves behind, and
* referred to the input. The held CMFB capacitors, the summing nodes and the
* OTA2 gate nodes have no DC path, so the operating point is the end of a
* power-up transient (ngspice's optran) that walks each copy through the
* precharge, the other phase and then its own, as in the stability bench.

Vdd vdd 0 {vdd}

* power-up timer, 1 V a microsecond
Itimer 0 clock 1u
Ctimer clock 0 1p

* both stages, ending in one static phase
* p2 = 0: stage 1 samples with OTA1 in unity feedback and bank B across it,
* bank A unfolds into stage 2, stage 2 amplifies into the back end.
* p2 = 1: stage 1 amplifies onto bank A, bank B is reset, stage 2 idles in
* unity feedback behind Cos with its summing node on vcm.
.subckt stages vdd vss clock vinps vinns out1p out1n out2p out2n p2=0

* references, 10 ohm and 1 nF at each, and 25 ohm a side from the input
Vrp refps vss 1.2
Rrp refps refp 10
Crp refp vss 1n
Vrn refns vss 0.6
Rrn refns refn 10
Crn refn vss 1n
Vcm vcms vss 0.9
Rcm vcms vcm 10
Ccm vcm vss 1n
Rvp vinps vinp 25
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
+ out1p out1n out1p out1n s2p s2n out2p out2n dac2p dac2n
+ ph1 ph2 ph1 ph2 ph2 ph1
+ ph2 ph1 ph2 ph1 run runb pre preb
+ run runb run runb vss vdd idle idleb
+ vss vdd ph2 ph1 vss vdd pre preb
+ g1pp g1pn g1np g1nn g1pp g1pn g1np g1nn mdac1_core

* stage-2 comparators on the stage-1 output, in reset
Xsub2 vdd vss out1p out1n tp tn vss c2h c2l subadc

* stage 2
Xmdac2 vdd vss refp refn vcm ib2 s2p s2n out2p out2n out2p out2n dac2p dac2n
+ ph1 ph2 ph2 ph1 idle idleb idle idleb
+ vss vdd run runb vss vdd pre preb
+ g2pp g2pn g2np g2nn g2pp g2pn g2np g2nn mdac2

* back end, 0.25 pF a side, tracking while stage 2 amplifies
Xbtp out2p betp run runb vdd vss tg_m
Xbtn out2n betn run runb vdd vss tg_m
XCbp betp bebp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbn betn bebn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMbbp bebp run vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMbbn bebn run vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends stages

* inputs at vcm
Vins1 ins1 0 dc 0.9 ac 1
Vins2 ins2 0 dc 0.9 ac 1

Xs vdd 0 clock ins1 ins1 sa1p sa1n sa2p sa2n stages p2=0
Xa vdd 0 clock ins2 ins2 aa1p aa1n aa2p aa2n stages p2=1

* charge probes
* sampling: Cs1 charge and bank B's, over twice the bank, per volt of input
Esample psample 0 vol='(v(xs.xcore.s1p) - 0.5*(v(xs.xcore.hap) + v(xs.xcore.hbp)))
+ - (v(xs.xcore.s1n) - 0.5*(v(xs.xcore.han) + v(xs.xcore.hbn)))
+ + 0.5*((v(xs.xcore.bkb_tp) - 0.5*(v(xs.xcore.bkb_fp) + v(xs.xcore.bkb_dp)))
+ - (v(xs.xcore.bkb_tn) - 0.5*(v(xs.xcore.bkb_fn) + v(xs.xcore.bkb_dn))))'
* stage-1 amplify: bank A's voltage, halved to the input
Eamp1 pamp1 0 vol='0.5*((v(xa.xcore.bka_tp) - 0.5*(v(xa.xcore.bka_fp) + v(xa.xcore.bka_dp)))
+ - (v(xa.xcore.bka_tn) - 0.5*(v(xa.xcore.bka_fn) + v(xa.xcore.bka_dn))))'
* stage-2 storage: Cos voltage times (Cb + Cp)/(Cb/2), quartered to the input
Estore pstore 0 vol='0.53*((v(xa.xmdac2.g2p) - v(xa.s2p)) - (v(xa.xmdac2.g2n) - v(xa.s2n)))'
* stage-2 amplify: the back-end capacitors, quartered to the input
Eamp2 pamp2 0 vol='0.25*((v(xs.betp) - v(xs.bebp)) - (v(xs.betn) - v(xs.bebn)))'

.control
set num_threads=1
set sqrnoise = 0
optran 0 0 0 10n 0.9u 0
noise v(psample) Vins1 dec 10 1e5 1e10
setplot noise2
let n1 = 1e6*onoise_total
set n1 = "$&n1"
noise v(pamp1) Vins2 dec 10 1e5 1e10
setplot noise4
let n2 = 1e6*onoise_total
set n2 = "$&n2"
noise v(pstore) Vins2 dec 10 1e5 1e10
setplot noise6
let n3 = 1e6*onoise_total
set n3 = "$&n3"
noise v(pamp2) Vins1 dec 10 1e5 1e10
setplot noise8
let n4 = 1e6*onoise_total
set n4 = "$&n4"
* plots change with each analysis, so the terms travel as strings
let total = sqrt($n1^2 + $n2^2 + $n3^2 + $n4^2)
echo "sample1_uvrms = $n1"
echo "amplify1_uvrms = $n2"
echo "storage2_uvrms = $n3"
echo "amplify2_uvrms = $n4"
echo "input_uvrms = $&total"
.endc
.end
