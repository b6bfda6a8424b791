* switched-capacitor common-mode feedback

.subckt cmsw a b g gb vdd vss
* small lvt gate, a few kohm on 50 fF
XN a g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends cmsw

.subckt sccmfb vdd vss outp outn ctrl level vcm share shareb hold holdb pre preb

* sensing capacitors, bottom plates on the outputs
* 98 fF
XCCP ctrl outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN ctrl outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors
* 50 fF
XCSP bp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN bn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSP1 ap outp share shareb vdd vss cmsw
XSP2 bp ctrl share shareb vdd vss cmsw
XSN1 an outn share shareb vdd vss cmsw
XSN2 bn ctrl share shareb vdd vss cmsw
XHP1 ap vcm hold holdb vdd vss cmsw
XHP2 bp level hold holdb vdd vss cmsw
XHN1 an vcm hold holdb vdd vss cmsw
XHN2 bn level hold holdb vdd vss cmsw

* reset precharge
* The outputs are tied to vcm and ctrl to its level while pre is high, so the
* sensing capacitors start with their operating charge.
XRP outp vcm pre preb vdd vss cmsw
XRN outn vcm pre preb vdd vss cmsw
XRC ctrl level pre preb vdd vss cmsw
.ends sccmfb
