* lvt transmission gates
* L = 0.35 throughout: at 0.15 the lvt devices leak and their threshold spreads
* more. The worst on-resistance is at ss_cold near 0.96 V; values below are
* from that corner. The pfet is twice the nfet width to level the curve.

.subckt tg_s a b g gb vdd vss
* 1.45 kohm, CMFB and precharge switches up to 0.65 pF
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends tg_s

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

.subckt tg_xl a b g gb vdd vss
* 0.25 kohm, stage-1 autozero onto the 3.2 pF summing node
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 as=8.12 ad=8.12 ps=56.58 pd=56.58
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 as=16.24 ad=16.24 ps=112.58 pd=112.58
.ends tg_xl
