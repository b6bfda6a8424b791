bias start-up from a fast and a slow supply ramp
.include circuits/bias.spice

* fast ramp, 1 us
vfast vf 0 pwl(0 0 0.1u 0 1.1u {vdd})
xfast vf 0 if1 if2 bias
vmf1 if1 lf1 0
xlf1 lf1 lf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlf2 if2 if2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* slow ramp, 100 us
vslow vs 0 pwl(0 0 0.1u 0 100.1u {vdd})
xslow vs 0 is1 is2 bias
vms1 is1 ls1 0
xls1 ls1 ls1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xls2 is2 is2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* supply swept up from zero and back down
vsweep vd 0 0
xsweep vd 0 id1 id2 bias
vmd1 id1 ld1 0
xld1 ld1 ld1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld2 id2 id2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Gear integration: under the trapezoidal rule the ammeter reading kept a
* decaying 3 to 4% offset for tens of microseconds after the fast ramp.
.options method=gear

.control
set num_threads=1
save vf vs i(vmf1) i(vms1) i(vmd1)
tran 5n 120u 0 20n

* the last time each current is outside 2% of its final value, less the time
* the supply passes 95%; zero when it had already settled by then
let iend_f = i(vmf1)[length(time)-1]
let iend_s = i(vms1)[length(time)-1]
let out_f = abs(i(vmf1)/iend_f - 1) gt 0.02
let out_s = abs(i(vms1)/iend_s - 1) gt 0.02
let last_f = vecmax(time*out_f)
let last_s = vecmax(time*out_s)
let t95_f = vecmax(time*(v(vf) lt 0.95*v(vf)[length(time)-1]))
let t95_s = vecmax(time*(v(vs) lt 0.95*v(vs)[length(time)-1]))
let settle_fast_us = 1e6*(last_f - t95_f)
let settle_slow_us = 1e6*(last_s - t95_s)
if settle_fast_us lt 0
  let settle_fast_us = 0
end
if settle_slow_us lt 0
  let settle_slow_us = 0
end

* a core that never started would divide by zero above: count it as unsettled
let tstop_us = 1e6*time[length(time)-1]
if abs(iend_f) lt 1e-6
  let settle_fast_us = tstop_us
end
if abs(iend_s) lt 1e-6
  let settle_slow_us = tstop_us
end

let settle_us = settle_fast_us
if settle_slow_us gt settle_fast_us
  let settle_us = settle_slow_us
end
let ib1_ua = 1e6*iend_f
let ib1_slow_ua = 1e6*iend_s

echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"
echo "ib1_ua = $&ib1_ua"
echo "ib1_slow_ua = $&ib1_slow_ua"

* supply sweeps: the current at the top after sweeping up from 0 V, and the
* least current from the top down to 95% of it. The DC solver finds the
* operating point here even with the start-up removed, so only the ramps
* above show a missing start-up (it stays off at ss_cold and ff_cold).
let vtop = v(vf)[length(time)-1]
let vstep = vtop/100
let vneg = -vstep
set vtop = $&vtop
set vstep = $&vstep
set vneg = $&vneg
dc vsweep 0 $vtop $vstep
let ib1_up_ua = 1e6*i(vmd1)[length(i(vmd1))-1]
echo "ib1_up_ua = $&ib1_up_ua"
dc vsweep $vtop 0 $vneg
let ib1_down_ua = 1e6*vecmin(i(vmd1)[0,5])

echo "ib1_down_ua = $&ib1_down_ua"
.endc
.end
