* ota2: folded cascode with gain boosting

.subckt ota2 vdd vss inp inn outp outn ibias vcm p1 p1b p2 p2b pre preb
Xamp vdd vss inp inn outp outn ibias ctrl gpp gpn gnp gnn fp fn xp xn refp refn vbp ota2_amp

* gain boosters on the four cascodes
Xbpp vdd vss fp refp gpp ibias boost_p
Xbpn vdd vss fn refp gpn ibias boost_p
Xbnp vdd vss xp refn gnp vbp boost_n
Xbnn vdd vss xn refn gnn vbp boost_n

* common-mode feedback
Xcmfb vdd vss outp outn ctrl ibias vcm p2 p2b p1 p1b pre preb sccmfb
.ends ota2

.subckt ota2_amp vdd vss inp inn outp outn ibias ctrl gpp gpn gnp gnn fp fn xp xn refp refn vbp

* bias from the 10 uA input
* 10 uA diode, ibias pin near 0.75 V
XBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 20 uA into the pmos diode
XBPN vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* pmos diode at the density of the fold sources
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* input pair and tail
* 120 uA tail, 0.15 V saturation for the ss_cold tail node
X0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58
* lvt pair near weak inversion, gm for tau at ss_hot
X1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58
* lvt pair near weak inversion, gm for tau at ss_hot
X2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58

* fold sources and pmos cascodes
* long pmos at low gm per amp, keeps the fold noise down
X3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 as=26.1 ad=26.1 ps=180.58 pd=180.58
* long pmos at low gm per amp, keeps the fold noise down
X4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 as=26.1 ad=26.1 ps=180.58 pd=180.58
* lvt cascode so its boosted gate stays above the booster tail
X5 outn gpn fn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
* lvt cascode so its boosted gate stays above the booster tail
X6 outp gpp fp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58

* nmos cascodes and sinks
* lvt cascode, low gate for the pmos-input booster
X7 outn gnn xn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* lvt cascode, low gate for the pmos-input booster
X8 outp gnp xp vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58
* fixed half of the sink
X9A xn ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* fixed half of the sink
X10A xp ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* common-mode half of the sink, its gate level equals ibias
X9B xn ctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* common-mode half of the sink, its gate level equals ibias
X10B xp ctrl vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* booster compensation
* 288 fF: booster loops cross near 50 MHz, below the fold pole
XCGPP gpp vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCGPN gpn vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 200 fF
XCGNP gnp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGNN gnn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output compensation
* 297.68 fF: in unity feedback behind Cos the switches leave little load, so the fold pole would sit too close to crossover
XCOP outp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCON outn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* booster references
* refn sits about 0.15 V above the sink saturation voltage, refp as far below vdd
* high-density diode
XRA ra ra vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 5 uA
XRAS ra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* low-density follower, refn = Vgs(RA) - Vgs(RB)
XRB vdd ra refn vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 5 uA
XRBS refn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* high-density diode
XRC rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.2 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 5 uA
XRCS rc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* low-density follower, vdd - refp = Vsg(RC) - Vsg(RD)
XRD vss rc refp vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* 5 uA
XRDS refp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends ota2_amp
