* lvt transmission gates
* L = 0.35 throughout: at 0.15 the lvt devices leak and their threshold spreads
* more. The worst on-resistance is at ss_cold near 0.96 V; values below are
* from that corner. The pfet is twice the nfet width to level the curve.

.subckt tg_m a b g gb vdd vss
* 0.6 kohm for 1.5 pF in 0.9 ns; kept this small for the summing-node junctions
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 as=6.96 ad=6.96 ps=48.58 pd=48.58
.ends tg_m

.subckt tg_l a b g gb vdd vss
* 0.36 kohm, input gates and DAC1 levels on 1.5 pF
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
.ends tg_l

.subckt tg_tee a b vcm g gb vdd vss
* stage-1 autozero from the summing node a to the output b
* Two halves in series with the middle held on vcm while open, so the strips
* of a switch never face the summing node and its own output across the bank.
* 0.14 kohm a half, 0.9 ns in series onto the 3.2 pF summing node
XMNA a g m vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 as=14.5 ad=14.5 ps=100.58 pd=100.58
XMPA a gb m vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58
XMNB m g b vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 as=14.5 ad=14.5 ps=100.58 pd=100.58
XMPB m gb b vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 as=29 ad=29 ps=200.58 pd=200.58
* middle shunt, only holds m between conversions
XMS m gb vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends tg_tee
