foyfront output ranges: each OTA's input against its output, walked across its swing in its amplify loop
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

* power-up timer, 1 V a microsecond: precharge, the other phase, then the phase of the copy
Itimer 0 clock 1u
Ctimer clock 0 1p

.include benches/stages.inc

* stage 1 amplifying onto bank A, stage 2 amplifying into the back end
Xa vdd 0 clock aa1p aa1n an1p an1n aa2p aa2n an2p an2n
+ a1pp a1pn a1np a1nn a1pp a1pn a1np a1nn a2pp a2pn a2np a2nn a2pp a2pn a2np a2nn stages p2=1
Xs vdd 0 clock sa1p sa1n sn1p sn1n sa2p sa2n sn2p sn2n
+ s1pp s1pn s1np s1nn s1pp s1pn s1np s1nn s2pp s2pn s2np s2nn s2pp s2pn s2np s2nn stages p2=0

* the other stage of each copy with its output joined to its network
Vja2p aa2p an2p 0
Vja2n aa2n an2n 0
Vjs1p sa1p sn1p 0
Vjs1n sa1n sn1n 0

* A source between each OTA's output and its network shifts the output by
* the staircase while the bank's charge holds the network side, so the OTA
* walks across its swing with its own loop closed. Levels are held 100 ns
* from 1 us, once the timer has put both copies in their phase. The walk
* goes up from zero, then straight to the first level below zero, which is
* held three times as long because the OTAs recover slowly from the top.
.param hold=100n
.param first=1u
.param down={first + 10*hold}
Vlevel level 0 pwl(0 0 {first} 0
+ {first + 1*hold} 0 {first + 1*hold + 1n} 0.3
+ {first + 2*hold} 0.3 {first + 2*hold + 1n} 0.6
+ {first + 3*hold} 0.6 {first + 3*hold + 1n} 0.9
+ {first + 4*hold} 0.9 {first + 4*hold + 1n} 1.1
+ {first + 5*hold} 1.1 {first + 5*hold + 1n} 1.3
+ {first + 6*hold} 1.3 {first + 6*hold + 1n} 1.5
+ {first + 7*hold} 1.5 {first + 7*hold + 1n} 1.7
+ {first + 8*hold} 1.7 {first + 8*hold + 1n} -0.3
+ {down + 1*hold} -0.3 {down + 1*hold + 1n} -0.6
+ {down + 2*hold} -0.6 {down + 2*hold + 1n} -0.9
+ {down + 3*hold} -0.9 {down + 3*hold + 1n} -1.1
+ {down + 4*hold} -1.1 {down + 4*hold + 1n} -1.3
+ {down + 5*hold} -1.3 {down + 5*hold + 1n} -1.5
+ {down + 6*hold} -1.5 {down + 6*hold + 1n} -1.7)
Bap1 an1p aa1p V = -0.5*v(level)
Ban1 an1n aa1n V = 0.5*v(level)
Bsp2 sn2p sa2p V = -0.5*v(level)
Bsn2 sn2n sa2n V = 0.5*v(level)

.options klu
.tran 5n {down + 7*hold} uic

.control
set num_threads=1
save level aa1p aa1n aa2p aa2n xa.xcore.s1p xa.xcore.s1n sa2p sa2n xs.xmdac2.g2p xs.xmdac2.g2n
run
* each level read 2 ns before the next step: output and input, differential, V
let output1 = v(aa1p) - v(aa1n)
let input1 = v(xa.xcore.s1p) - v(xa.xcore.s1n)
let output2 = v(sa2p) - v(sa2n)
let input2 = v(xs.xmdac2.g2p) - v(xs.xmdac2.g2n)
compose ends values 1.1u 1.2u 1.3u 1.4u 1.5u 1.6u 1.7u 1.8u 2.1u 2.2u 2.3u 2.4u 2.5u 2.6u 2.7u
let index = 0
while index < 15
  let when = ends[index] - 2n
  meas tran out1 find output1 at=when
  meas tran in1 find input1 at=when
  meas tran out2 find output2 at=when
  meas tran in2 find input2 at=when
  echo "level1 $&index $&out1 $&in1"
  echo "level2 $&index $&out2 $&in2"
  let out1 = 1e9
  let in1 = 1e9
  let out2 = 1e9
  let in2 = 1e9
  let index = index + 1
end
.endc
.end
