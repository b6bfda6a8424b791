switch on-resistance times load, 0.5 to 1.3 V
.include circuits/tg.spice
.include circuits/sccmfb.spice

vdd vdd 0 {vdd}
vx x 0 0.9

* 1 mV across each gate, fully on; 1 mV / I in kohm is 1e-6 / I
vm ym x 1m
vl yl x 1m
vt yt x 1m
vc yc x 1m
xm x ym vdd 0 vdd 0 tg_m
xl x yl vdd 0 vdd 0 tg_l
* both halves of the tee in series, its middle shunt off
xt x yt x vdd 0 vdd 0 tg_tee
xc x yc vdd 0 vdd 0 cmsw

.control
set num_threads=1
save x i(vm) i(vl) i(vt) i(vc)
dc vx 0.5 1.3 0.01

* worst resistance of each size over the range, in kohm
let rm = vecmax(-1e-6/i(vm))
let rl = vecmax(-1e-6/i(vl))
let rt = vecmax(-1e-6/i(vt))
let rc = vecmax(-1e-6/i(vc))

* switch classes: size and the capacitance it drives, kohm x pF = ns
let input_rc_ns = rl*1.5
let az1_rc_ns = rt*3.2
let dac1_rc_ns = rl*1.5
let top1_rc_ns = rm*1.5
let bottom1_rc_ns = rm*0.75
let bank2_rc_ns = rm*1.5
let dac2_rc_ns = rm*0.75
let reset_top_rc_ns = rm*1.5
let reset_bottom_rc_ns = rm*0.75
let az2_rc_ns = rm*1.5
* CMFB share and hold: two switches in series with a 50 fF refresh capacitor
let cmfb_rc_ns = 2*rc*0.05
let worst_rc_ns = max(max(max(input_rc_ns, az1_rc_ns), max(dac1_rc_ns, top1_rc_ns)), max(max(bottom1_rc_ns, bank2_rc_ns), max(max(dac2_rc_ns, reset_top_rc_ns), max(max(reset_bottom_rc_ns, az2_rc_ns), cmfb_rc_ns))))

* precharge
* The CMFB precharge switches act only while rst_n is low, at least 200 ns,
* so they are judged against that window and kept out of worst_rc_ns. The
* heavier of their loads is ctrl: two 98 fF sensing capacitors and the
* gates of the common-mode sink half, about 0.5 pF in all.
let precharge_rc_ns = rc*0.5

echo "input_rc_ns = $&input_rc_ns"
echo "az1_rc_ns = $&az1_rc_ns"
echo "dac1_rc_ns = $&dac1_rc_ns"
echo "top1_rc_ns = $&top1_rc_ns"
echo "bottom1_rc_ns = $&bottom1_rc_ns"
echo "bank2_rc_ns = $&bank2_rc_ns"
echo "dac2_rc_ns = $&dac2_rc_ns"
echo "reset_top_rc_ns = $&reset_top_rc_ns"
echo "reset_bottom_rc_ns = $&reset_bottom_rc_ns"
echo "az2_rc_ns = $&az2_rc_ns"
echo "cmfb_rc_ns = $&cmfb_rc_ns"
echo "worst_rc_ns = $&worst_rc_ns"
echo "precharge_rc_ns = $&precharge_rc_ns"
.endc
.end
