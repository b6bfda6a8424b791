* foyfront 1.5-bit sub-ADC

* logic cells
.subckt subadc_inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends subadc_inv

.subckt subadc_nand2 a b y vdd vss wn=1 wp=1
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends subadc_nand2

.subckt subadc_nand3 a b c y vdd vss wn=1.5 wp=1
XMNA y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMNC mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends subadc_nand3

.subckt subadc_nor2 a b y vdd vss wn=1 wp=2
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends subadc_nor2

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

* NOR SR latch, set by a high on set
.subckt srlatch vdd vss set reset q qb
Xset reset qb q vdd vss subadc_nor2 wn=1 wp=2
Xreset set q qb vdd vss subadc_nor2 wn=1 wp=2
.ends srlatch

* select driver from an active-low request
* The true output goes through an always-on pass gate in place of the inverter
* on the complement side, so sel and selb switch within 70 ps of each other.
.subckt subadc_select_driver vdd vss request sel selb
* pass gate sized like the inverter it stands in for
XTN request vdd delayed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XTP request vss delayed vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
* two 20/0.35 lvt nfet gates, about 150 fF
Xtrue delayed sel vdd vss subadc_inv wn=3 wp=8
Xinvert request grant vdd vss subadc_inv wn=1 wp=2.5
* two 40/0.35 lvt pfet gates, about 300 fF
Xcomplement grant selb vdd vss subadc_inv wn=6 wp=16
.ends subadc_select_driver

.subckt subadc vdd vss inp inn tp tn lat ph dh dl selp selpb sel0 sel0b seln selnb
* comparators
Xhigh vdd vss lat inp tn inn tp highp highn strongarm
Xlow vdd vss lat inp tp inn tn lowp lown strongarm

* output buffers
* The latch gates load the comparator outputs according to the stored state,
* which gave about 10 mV of hysteresis. Equal inverters keep the loads alike.
Xbufhp highp seth vdd vss subadc_inv wn=0.5 wp=1
Xbufhn highn reseth vdd vss subadc_inv wn=0.5 wp=1
Xbuflp lowp setl vdd vss subadc_inv wn=0.5 wp=1
Xbufln lown resetl vdd vss subadc_inv wn=0.5 wp=1

* latches and digit buffers
Xlatchh vdd vss seth reseth qh qhb srlatch
Xlatchl vdd vss setl resetl ql qlb srlatch
Xdigith qhb dh vdd vss subadc_inv wn=1 wp=2
Xdigithn qh dhn vdd vss subadc_inv wn=1 wp=2
Xdigitl qlb dl vdd vss subadc_inv wn=1 wp=2
Xdigitln ql dln vdd vss subadc_inv wn=1 wp=2

* decode
* A bubble (dh high, dl low) selects refp alone, because sel0 and seln need dh low.
Xdecp ph dh requestp vdd vss subadc_nand2 wn=2 wp=2
Xdec0 ph dhn dl request0 vdd vss subadc_nand3 wn=3 wp=2
Xdecn ph dhn dln requestn vdd vss subadc_nand3 wn=3 wp=2

* select drivers
Xdrivep vdd vss requestp selp selpb subadc_select_driver
Xdrive0 vdd vss request0 sel0 sel0b subadc_select_driver
Xdriven vdd vss requestn seln selnb subadc_select_driver
.ends subadc
