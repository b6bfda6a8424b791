subadc thresholds, decision time and ladder current
.include circuits/subadc.spice
.include circuits/ladder.spice

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* references through the board impedance
Vrefp refpsrc 0 1.2
Rrefp refpsrc refp 10
Crefp refp 0 1n
Vrefn refnsrc 0 0.6
Rrefn refnsrc refn 10
Crefn refn 0 1n

* clock drivers
.subckt bench_inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends bench_inv

* stage-1 timing: lat from tick 7 to 15
Vlat latsrc 0 pulse(0 {vdd} 43.75n 0.2n 0.2n 49.8n 100n)
Xlat1 latsrc latb vdrive 0 bench_inv wn=2 wp=4
Xlat2 latb lat vdrive 0 bench_inv wn=4 wp=8

* differential input through 25 ohm per side
* The first three conversions sit 10 mV (differential) either side of the
* offset sources for the decision runs. Then the input ramps through each
* threshold at 2.5 mV a conversion.
Vcmp cmp 0 0.9
Vofsp ofsp cmp 0
Vrampp inpsrc ofsp pwl(0 -5m 100n -5m 101n 5m 200n 5m 201n -5m 300n -5m
+ 301n 52.5m 3.9u 97.5m 3.901u -52.5m 7.5u -97.5m)
Rinp inpsrc inp 25
Vcmn cmn 0 0.9
Vofsn ofsn cmn 0
Vrampn innsrc ofsn pwl(0 5m 100n 5m 101n -5m 200n -5m 201n 5m 300n 5m
+ 301n -52.5m 3.9u -97.5m 3.901u 52.5m 7.5u 97.5m)
Rinn innsrc inn 25

* ladder and sub-ADC
* The comparator buffers feed only the sequencer's bridges, which load nothing.
Xladder refp refn tp tn 0 ladder
Xsub vdd 0 inp inn tp tn lat above_high above_low subadc

.option method=gear
.control
set num_threads=1
save v(vdd) v(lat) v(above_high) v(above_low) v(xsub.below_high) v(xsub.below_low)
+ v(inp) v(inn) i(vrefp)

* thresholds from the ramps
* A threshold is crossed in the first conversion whose decision goes the
* other way: above the high one on the rising ramp, below the low one on the
* falling ramp.
tran 20p 7.5u 0 5n
meas tran supply avg v(vdd) from=0 to=100n
let mid = supply/2
set mid = "$&mid"
let ramp_hi = -1
let ramp_lo = -1
let vdiff = v(inp) - v(inn)
meas tran ramp_hi when v(above_high)=$mid rise=1 from=301n to=3.9u
meas tran ramp_lo when v(xsub.below_low)=$mid rise=1 from=3.901u to=7.5u
let edge_hi = 43.75n + 100n*floor((ramp_hi - 43.75n)/100n)
let edge_lo = 43.75n + 100n*floor((ramp_lo - 43.75n)/100n)
let before_hi = edge_hi - 100n
let before_lo = edge_lo - 100n
let vd_hi = 0
let vd_hi_before = 0
let vd_lo = 0
let vd_lo_before = 0
meas tran vd_hi find vdiff at=$&edge_hi
meas tran vd_hi_before find vdiff at=$&before_hi
meas tran vd_lo find vdiff at=$&edge_lo
meas tran vd_lo_before find vdiff at=$&before_lo
let ladder_current = 0
meas tran ladder_current avg i(vrefp) from=1u to=7.5u
let found = (ramp_hi gt 0) and (ramp_lo gt 0)
let hi_mv = 500*(vd_hi + vd_hi_before)
let lo_mv = 500*(vd_lo + vd_lo_before)
let error_mv = max(abs(hi_mv - 150), abs(lo_mv + 150))
* a threshold outside its ramp window reads as 9999
if found = 0
  let hi_mv = 9999
  let lo_mv = -9999
  let error_mv = 9999
end
let ua = -1e6*ladder_current
set thr_hi = "$&hi_mv"
set thr_lo = "$&lo_mv"
set thr_error = "$&error_mv"
set ladder = "$&ua"
set found = "$&found"

* decision time, 10 mV either side of each measured threshold
let half_hi = found*hi_mv/2000
let half_lo = found*lo_mv/2000
set half_hi = "$&half_hi"
set half_lo = "$&half_lo"
alter vofsp dc = $half_hi
alter vofsn dc = -$half_hi
tran 20p 300n 0 5n
let rise_hi = 1
let fall_hi = 1
meas tran rise_hi trig v(lat) val=$mid td=140n rise=1 targ v(above_high) val=$mid td=140n rise=1
meas tran fall_hi trig v(lat) val=$mid td=240n rise=1 targ v(xsub.below_high) val=$mid td=240n rise=1
let slow_hi = max(rise_hi, fall_hi)
set slow_hi = "$&slow_hi"
alter vofsp dc = $half_lo
alter vofsn dc = -$half_lo
tran 20p 300n 0 5n
let rise_lo = 1
let fall_lo = 1
meas tran rise_lo trig v(lat) val=$mid td=140n rise=1 targ v(above_low) val=$mid td=140n rise=1
meas tran fall_lo trig v(lat) val=$mid td=240n rise=1 targ v(xsub.below_low) val=$mid td=240n rise=1
* vectors of the first plot are out of reach after a new tran
let slow = 1e9*max($slow_hi, max(rise_lo, fall_lo))
if $found = 0
  let slow = 9999
end

echo "thr_hi_mv = $thr_hi"
echo "thr_lo_mv = $thr_lo"
echo "thr_error_mv = $thr_error"
echo "decision_ns = $&slow"
echo "ladder_ua = $ladder"
.endc
.end
