* foyfront 1.5-bit sub-ADC comparators

.subckt subadc_inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends subadc_inv

* StrongARM with summed input pairs
* outa falls when (ina - inb) > (inbt - inat). Each branch sums a signal and a
* threshold device on one drain, so the threshold is exact while the signal and
* the taps share a common mode.
.subckt strongarm vdd vss clk ina inat inb inbt outa outb
* 1.5 um2 per input device for offset: 8 mV sigma measured with both pairs
XM1 xa ina tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM2 xa inat tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM3 xb inb tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XM4 xb inbt tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
* tail: 4 um keeps the decision under 0.7 ns at ss_cold
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* latch: 2 um, its offset stays below that of the pairs
XMNA outa outb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNB outb outa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPA outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPB outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* reset: 1 um restores every node well inside the 50 ns low phase
XRA outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRB outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRXA xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRXB xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends strongarm

.subckt subadc vdd vss inp inn tp tn lat above_high above_low
* comparators
Xhigh vdd vss lat inp tn inn tp highp highn strongarm
Xlow vdd vss lat inp tp inn tn lowp lown strongarm

* output buffers
* Each comparator output drives one equal inverter, so both sides carry the
* same load. A buffer reads high while lat is high and its comparator has
* decided that way, and low while lat is low.
Xbufhp highp above_high vdd vss subadc_inv wn=0.5 wp=1
Xbufhn highn below_high vdd vss subadc_inv wn=0.5 wp=1
Xbuflp lowp above_low vdd vss subadc_inv wn=0.5 wp=1
Xbufln lown below_low vdd vss subadc_inv wn=0.5 wp=1
.ends subadc
