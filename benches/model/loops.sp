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

* both stages: p2 = 1 amplifies stage 1 onto bank A, p2 = 0 amplifies stage 2
.include benches/stages.inc

* each booster output joined to its cascode gate
Xa vdd 0 clock aa1p aa1n an1p an1n aa2p aa2n an2p an2n
+ a1pp a1pn a1np a1nn a1pp a1pn a1np a1nn a2pp a2pn a2np a2nn a2pp a2pn a2np a2nn stages p2=1
Xs vdd 0 clock sa1p sa1n sn1p sn1n sa2p sa2n sn2p sn2n
+ s1pp s1pn s1np s1nn s1pp s1pn s1np s1nn s2pp s2pn s2np s2nn s2pp s2pn s2np s2nn stages p2=0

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
