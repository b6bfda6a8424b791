foyfront stage-1 core alone: amplify-phase loop margin by Tian's method
.include circuits/tg.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/ota1.spice
.include circuits/mdac1_core.spice
.include circuits/subadc.spice
.include circuits/ladder.spice
.include circuits/bias.spice

Vdd vdd 0 {vdd}

* references and input, 10 ohm and 1 nF at each reference, 25 ohm a side
Vrp refps 0 1.2
Rrp refps refp 10
Crp refp 0 1n
Vrn refns 0 0.6
Rrn refns refn 10
Crn refn 0 1n
Vcm vcms 0 0.9
Rcm vcms vcm 10
Ccm vcm 0 1n
Vin vins 0 0.9
Rvp vins vinp 25
Rvn vins vinn 25

* power-up timer, 1 V a microsecond
* The held CMFB capacitors and the summing nodes have no DC path, so the
* operating point is the end of a power-up transient (ngspice's optran):
* 0.5 us of precharge while the bias starts, 0.2 us of sampling and then the
* amplify phase.
Itimer 0 clock 1u
Ctimer clock 0 1p

* controls
Bpre pre 0 V = v(clock) < 0.5 ? {vdd} : 0
Bpreb preb 0 V = {vdd} - v(pre)
Bph2 ph2 0 V = v(clock) < 0.7 ? 0 : {vdd}
Bph1 ph1 0 V = {vdd} - v(ph2)
Brun run 0 V = v(ph1) - v(pre)
Brunb runb 0 V = {vdd} - v(run)
Bidle idle 0 V = v(ph2) + v(pre)
Bidleb idleb 0 V = {vdd} - v(idle)

Xbias vdd 0 ib1 ib2 bias
Xlad refp refn tp tn 0 ladder

* the core, ending with bank A across OTA1 and bank B in reset
* Stage 2 idles in this phase, with its summing node reset and OTA2 in unity
* feedback, so the stage-2 ports sit on vcm.
Xcore vdd 0 vinp vinn refp refn vcm ib1
+ amp1p amp1n out1p out1n vcm vcm vcm vcm vcm vcm
+ ph1 ph2 ph1 ph2 ph2 ph1
+ ph2 ph1 ph2 ph1 run runb pre preb
+ run runb run runb 0 vdd idle idleb
+ 0 vdd ph2 ph1 0 vdd pre preb
+ g1pp g1pn g1np g1nn g1pp g1pn g1np g1nn mdac1_core

* stage-2 comparators on out1, in reset until tick 11
Xsub2 vdd 0 out1p out1n tp tn 0 c2h c2l subadc

* Tian probe between amp1 and out1
Vpp out1p amp1p dc 0 ac 0
Ipp 0 amp1p dc 0 ac 0
Vpn out1n amp1n dc 0 ac 0
Ipn 0 amp1n dc 0 ac 0

.control
set num_threads=1
optran 0 0 0 10n 0.9u 0
option keepopinfo

alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
alter @vpn[acphase] = 180
ac dec 20 100k 3g
let cm = (op1.amp1p + op1.amp1n)/2
echo "amp1_cm_v = $&cm"
let tv = -(v(amp1p) - v(amp1n))/(v(out1p) - v(out1n))
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @vpn[acphase] = 0

alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
alter @ipn[acphase] = 180
ac dec 20 100k 3g
let ti = (2 + i(vpp) - i(vpn))/(i(vpn) - i(vpp))
let gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)

* loop gain curve into the run folder, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.data gain_db gain_deg

* margin at the 0 dB crossing
let top = length(gain_db) - 1
if gain_db[0] > 0 & gain_db[top] < 0
  meas ac fu when gain_db=0 fall=1
  meas ac phase find gain_deg at=fu
  let margin = 180 + phase
  echo "* crosses 0 dB at $&fu Hz"
  echo "pm_deg = $&margin"
else
  echo "pm_deg = fail"
end
.endc
.end
