* ota1: gain-boosted folded cascode for stage 1

.subckt ota1 vdd vss inp inn outp outn ibias vcm p1 p1b p2 p2b pre preb
+ bopp bopn bonp bonn gpp gpn gnp gnn
Xamp vdd vss inp inn outp outn ibias ctrl gpp gpn gnp gnn fp fn xp xn refp refn vbp ota1_amp

* gain boosters on the four cascodes
* Each booster drives its cascode gate (gpp ...) from an output of its own
* (bopp ...); the two are joined outside the cell, so a bench can open the
* booster loops.
Xbpp vdd vss fp refp bopp ibias boost_p
Xbpn vdd vss fn refp bopn ibias boost_p
Xbnp vdd vss xp refn bonp vbp boost_n
Xbnn vdd vss xn refn bonn vbp boost_n

* common-mode feedback
Xlevel vdd vss vcm ibias vbp level ota1_level
Xcmfb vdd vss outp outn ctrl level vcm p2 p2b p1 p1b pre preb sccmfb
.ends ota1

.subckt ota1_amp vdd vss inp inn outp outn ibias ctrl gpp gpn gnp gnn fp fn xp xn refp refn vbp

* bias from the 15 uA input
* ibias diode
XBN ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* the same current into the pmos diode
XBPN vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pmos diode at the density of the fold sources
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* vbp start-up
* The ibias diode alone takes hundreds of ns to pull the fold-source gates
* down at power-up, while the tail empties the fold nodes and rails the
* boosters. XK pulls vbp down until a half-width copy of XBP outruns its
* sink, then sense sits at vdd and XK is off.
* half of XBP
XKS sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* a quarter of ibias
XKN sense ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* inverter, off with sense at vdd
XKIP kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XKIN kick sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* a few hundred uA out of the fold-source gates while kick is high
XK vbp kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair and tail
* 330 uA tail (22 times ibias) in 2 um units, shared with the level replica
X0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=44 mult=44 as=0.58 ad=0.58 ps=4.58 pd=4.58
* lvt pair near weak inversion, gm for tau; 2.5 um units as in the replica
X1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 m=52 mult=52 as=0.725 ad=0.725 ps=5.58 pd=5.58
X2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 m=52 mult=52 as=0.725 ad=0.725 ps=5.58 pd=5.58

* fold sources and pmos cascodes
* 396 uA, 1.2 times the tail, so a fully steered pair never empties a fold node
X3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=22 mult=22 as=3.48 ad=3.48 ps=24.58 pd=24.58
X4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 m=22 mult=22 as=3.48 ad=3.48 ps=24.58 pd=24.58
* wide lvt cascode: low saturation voltage for an output at 1.25 V with vdd at 1.71 V
X5 outn gpn fn vdd sky130_fd_pr__pfet_01v8_lvt w=260 l=0.5 as=75.4 ad=75.4 ps=520.58 pd=520.58
X6 outp gpp fp vdd sky130_fd_pr__pfet_01v8_lvt w=260 l=0.5 as=75.4 ad=75.4 ps=520.58 pd=520.58

* nmos cascodes and sinks
* wide lvt cascode, low gate for the pmos-input booster, room for an output at 0.55 V
X7 outn gnn xn vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.5 as=22.62 ad=22.62 ps=156.58 pd=156.58
X8 outp gnp xp vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.5 as=22.62 ad=22.62 ps=156.58 pd=156.58
* fixed half of the sink, 115 uA
X9A xn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=22 mult=22 as=0.406 ad=0.406 ps=3.38 pd=3.38
X10A xp ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=22 mult=22 as=0.406 ad=0.406 ps=3.38 pd=3.38
* common-mode half, balanced when ctrl equals the replica level
X9B xn ctrl vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=22 mult=22 as=0.406 ad=0.406 ps=3.38 pd=3.38
X10B xp ctrl vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 m=22 mult=22 as=0.406 ad=0.406 ps=3.38 pd=3.38

* booster compensation
* 200 fF: booster loops cross near 20 to 50 MHz, below the fold pole
XCGPP gpp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGPN gpn vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 151 fF
XCGNP gnp vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCGNN gnn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* booster references
* refn sits about 0.15 V above the sink saturation voltage, refp as far below vdd
* high-density diode
XRA ra ra vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* half of ibias
XRAS ra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* low-density follower, refn = Vgs(RA) - Vgs(RB)
XRB vdd ra refn vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* half of ibias
XRBS refn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* high-density diode
XRC rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.2 as=0.145 ad=0.145 ps=1.58 pd=1.58
* half of ibias
XRCS rc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* low-density follower, vdd - refp = Vsg(RC) - Vsg(RD)
XRD vss rc refp vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
* half of ibias
XRDS refp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends ota1_amp

* CMFB level from a 1/22 replica of one half of ota1_amp
* Each device copies one unit of its counterpart at the same drain voltage, so
* the diode-connected sink half settles where the real one balances.
.subckt ota1_level vdd vss vcm ibias vbp level

* cascode gate biases, copies of the booster reference diodes
XRA ra ra vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XRAS ra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRC rc rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.2 as=0.145 ad=0.145 ps=1.58 pd=1.58
XRCS rc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* one fold unit and one tail unit
XF fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
XI fold vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 m=2 mult=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascodes at the reference followers' density, so fold sits at refp and sink at refn
XPC level rc fold vdd sky130_fd_pr__pfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
XNC level ra sink vss sky130_fd_pr__nfet_01v8 w=14 l=1 as=4.06 ad=4.06 ps=28.58 pd=28.58

* sink units, the common-mode one diode-connected through its cascode
XSA sink ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38
XSB sink level vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 as=0.406 ad=0.406 ps=3.38 pd=3.38

* 200 fF holds level against the CMFB switch charge
XCL level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ota1_level
