foyfront amplify-phase loops of both stages: loop gain, OTA gain and feedback factor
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

Vdd vdd 0 {vdd}

* power-up timer, 1 V a microsecond
* The operating point is the end of a 0.9 us power-up transient, as in the
* stability bench: precharge, the other phase, then the phase of the copy.
Itimer 0 clock 1u
Ctimer clock 0 1p

* both stages, ending in one static phase
* p2 = 1: stage 1 amplifies onto bank A. p2 = 0: bank A unfolds into stage 2,
* which amplifies into the back end. Both DACs sit on their middle level.
.subckt stages vdd vss clock amp1p amp1n net1p net1n amp2p amp2n net2p net2n p2=0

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
Vin vins vss 0.9
Rvp vins vinp 25
Rvn vins vinn 25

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

Xcore vdd vss vinp vinn refp refn vcm ib1
+ amp1p amp1n net1p net1n s2p s2n net2p net2n dac2p dac2n
+ ph1 ph2 ph1 ph2 ph2 ph1
+ ph2 ph1 ph2 ph1 run runb pre preb
+ run runb run runb vss vdd idle idleb
+ vss vdd ph2 ph1 vss vdd pre preb
+ g1pp g1pn g1np g1nn g1pp g1pn g1np g1nn mdac1_core

Xsub2 vdd vss net1p net1n tp tn vss c2h c2l subadc

Xmdac2 vdd vss refp refn vcm ib2 s2p s2n amp2p amp2n net2p net2n dac2p dac2n
+ ph1 ph2 ph2 ph1 idle idleb idle idleb
+ vss vdd run runb vss vdd pre preb
+ g2pp g2pn g2np g2nn g2pp g2pn g2np g2nn mdac2

* back end, 0.25 pF a side, tracking while stage 2 amplifies
Xbtp net2p betp run runb vdd vss tg_m
Xbtn net2n betn run runb vdd vss tg_m
XCbp betp bebp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbn betn bebn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMbbp bebp run vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMbbn bebn run vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends stages

Xa vdd 0 clock aa1p aa1n an1p an1n aa2p aa2n an2p an2n stages p2=1
Xs vdd 0 clock sa1p sa1n sn1p sn1n sa2p sa2n sn2p sn2n stages p2=0

* Tian probes, a voltage in series from the network side and a current into the amplifier side
Vap1 an1p aa1p dc 0 ac 0
Iap1 0 aa1p dc 0 ac 0
Van1 an1n aa1n dc 0 ac 0
Ian1 0 aa1n dc 0 ac 0
Vsp2 sn2p sa2p dc 0 ac 0
Isp2 0 sa2p dc 0 ac 0
Vsn2 sn2n sa2n dc 0 ac 0
Isn2 0 sa2n dc 0 ac 0

.control
set num_threads=1
optran 0 0 0 10n 0.9u 0
option keepopinfo

* differential voltage drives
alter @vap1[acmag] = 1
alter @van1[acmag] = 1
alter @van1[acphase] = 180
alter @vsp2[acmag] = 1
alter @vsn2[acmag] = 1
alter @vsn2[acphase] = 180
ac dec 20 100k 3g
alter @vap1[acmag] = 0
alter @van1[acmag] = 0
alter @van1[acphase] = 0
alter @vsp2[acmag] = 0
alter @vsn2[acmag] = 0
alter @vsn2[acphase] = 0
let tv1 = -(v(aa1p) - v(aa1n))/(v(an1p) - v(an1n))
let tv2 = -(v(sa2p) - v(sa2n))/(v(sn2p) - v(sn2n))

* OTA gain from its own input, feedback factor from the network side, at 100 kHz
* OTA1's input is the summing node, OTA2's the gate side of its offset storage.
let ota1 = mag((v(aa1p) - v(aa1n))/(v(xa.xcore.s1p) - v(xa.xcore.s1n)))
let net1 = mag((v(xa.xcore.s1p) - v(xa.xcore.s1n))/(v(an1p) - v(an1n)))
let ota2 = mag((v(sa2p) - v(sa2n))/(v(xs.xmdac2.g2p) - v(xs.xmdac2.g2n)))
let net2 = mag((v(xs.xmdac2.g2p) - v(xs.xmdac2.g2n))/(v(sn2p) - v(sn2n)))
let s1_gain = ota1[0]
let s1_beta = net1[0]
let s2_gain = ota2[0]
let s2_beta = net2[0]
* plots change with each analysis, so the figures travel as strings
set s1_gain = "$&s1_gain"
set s1_beta = "$&s1_beta"
set s2_gain = "$&s2_gain"
set s2_beta = "$&s2_beta"

* differential current drives
alter @iap1[acmag] = 1
alter @ian1[acmag] = 1
alter @ian1[acphase] = 180
alter @isp2[acmag] = 1
alter @isn2[acmag] = 1
alter @isn2[acphase] = 180
ac dec 20 100k 3g
let ti1 = (2 + i(vap1) - i(van1))/(i(van1) - i(vap1))
let ti2 = (2 + i(vsp2) - i(vsn2))/(i(vsn2) - i(vsp2))
let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)

* loop gain at 100 kHz and its unity crossing
set s1_loop_db = fail
set s1_unity_hz = fail
set s2_loop_db = fail
set s2_unity_hz = fail
let loop_db = db(loop1)
let top = length(loop_db) - 1
if loop_db[0] > 0 & loop_db[top] < 0
  meas ac unity when loop_db=0 fall=1
  let low = loop_db[0]
  set s1_loop_db = "$&low"
  set s1_unity_hz = "$&unity"
end
let loop_db = db(loop2)
if loop_db[0] > 0 & loop_db[top] < 0
  meas ac unity when loop_db=0 fall=1
  let low = loop_db[0]
  set s2_loop_db = "$&low"
  set s2_unity_hz = "$&unity"
end

echo "s1_gain = $s1_gain"
echo "s1_beta = $s1_beta"
echo "s1_loop_db = $s1_loop_db"
echo "s1_unity_hz = $s1_unity_hz"
echo "s2_gain = $s2_gain"
echo "s2_beta = $s2_beta"
echo "s2_loop_db = $s2_loop_db"
echo "s2_unity_hz = $s2_unity_hz"
.endc
.end
