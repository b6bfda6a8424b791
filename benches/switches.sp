switch on-resistance times load, 0.5 to 1.3 V
.include circuits/tg.spice

vdd vdd 0 {vdd}
vx x 0 0.9

* 1 mV across each gate, fully on; 1 mV / I in kohm is 1e-6 / I
vs ys x 1m
vm ym x 1m
vl yl x 1m
vxl yxl x 1m
xs x ys vdd 0 vdd 0 tg_s
xm x ym vdd 0 vdd 0 tg_m
xl x yl vdd 0 vdd 0 tg_l
xxl x yxl vdd 0 vdd 0 tg_xl

.control
set num_threads=1
save x i(vs) i(vm) i(vl) i(vxl)
dc vx 0.5 1.3 0.01

* worst resistance of each size over the range, in kohm
let rs = vecmax(-1e-6/i(vs))
let rm = vecmax(-1e-6/i(vm))
let rl = vecmax(-1e-6/i(vl))
let rxl = vecmax(-1e-6/i(vxl))

* switch classes: size and the capacitance it drives, kohm x pF = ns
let input_rc_ns = rl*1.5
let az1_rc_ns = rxl*3.2
let dac1_rc_ns = rl*1.5
let top1_rc_ns = rm*1.5
let bottom1_rc_ns = rm*0.75
let bank2_rc_ns = rm*1.5
let dac2_rc_ns = rm*0.75
let reset_top_rc_ns = rm*1.5
let reset_bottom_rc_ns = rm*0.75
let az2_rc_ns = rm*1.5
let worst_rc_ns = max(max(max(input_rc_ns, az1_rc_ns), max(dac1_rc_ns, top1_rc_ns)), max(max(bottom1_rc_ns, bank2_rc_ns), max(max(dac2_rc_ns, reset_top_rc_ns), max(reset_bottom_rc_ns, az2_rc_ns))))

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
echo "worst_rc_ns = $&worst_rc_ns"
.endc
.end
