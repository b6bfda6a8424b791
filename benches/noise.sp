foyfront input-referred thermal noise, an estimate from .noise of each phase
.include circuits/tg.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/ota1.spice
.include circuits/ota2.spice

* ngspice has no periodic noise analysis. Each phase that freezes noise on a
* capacitor is held as a static circuit, its .noise integrated from 100 kHz
* to 10 GHz, and referred to the input by the charge it leaves behind.
* Switches are the real gates, held on or off. The summing nodes, gate nodes
* and held CMFB levels have no DC path, so noiseless resistors and a
* controlled source set their operating points. Junction leakage at 125 C
* moves a 1 Gohm-held node by 0.4 V, so the node paths are 10 Mohm, still
* open above 5 kHz.

Vdd vdd 0 {vdd}
Vcms vcms 0 0.9
Rcm vcms vcm 10
Ccm vcm 0 1n
Vrps vrps 0 1.2
Rrp vrps refp 10
Crp refp 0 1n
Von on 0 {vdd}
Voff off 0 0

* 10 uA bias for each OTA from the kit's poly resistor
XRB1 vdd ib1 0 sky130_fd_pr__res_high_po w=1 l=330
XRB2 vdd ib2 0 sky130_fd_pr__res_high_po w=1 l=330

* OTAs with their held CMFB, split at ctrl so the CMFB level can be set
.subckt ota1_held vdd vss inp inn outp outn ibias vcm share shareb hold holdb
Xamp vdd vss inp inn outp outn ibias ctrl gpp gpn gnp gnn fp fn xp xn refp refn vbp ota1_amp
Xbpp vdd vss fp refp gpp ibias boost_p
Xbpn vdd vss fn refp gpn ibias boost_p
Xbnp vdd vss xp refn gnp vbp boost_n
Xbnn vdd vss xn refn gnn vbp boost_n
Xlevel vdd vss vcm ibias vbp level ota1_level
Xcmfb vdd vss outp outn ctrl level vcm share shareb hold holdb vss vdd sccmfb
Ecm held vss vol='V(level) + (V(outp) + V(outn))/2 - V(vcm)'
Rcm held ctrl 1G noisy=0
.ends ota1_held

.subckt ota2_held vdd vss inp inn outp outn ibias vcm share shareb hold holdb
Xamp vdd vss inp inn outp outn ibias ctrl gpp gpn gnp gnn fp fn xp xn refp refn vbp ota2_amp
Xbpp vdd vss fp refp gpp ibias boost_p
Xbpn vdd vss fn refp gpn ibias boost_p
Xbnp vdd vss xp refn gnp vbp boost_n
Xbnn vdd vss xn refn gnn vbp boost_n
Xlevel vdd vss vcm ibias vbp level ota2_level
Xcmfb vdd vss outp outn ctrl level vcm share shareb hold holdb vss vdd sccmfb
Ecm held vss vol='V(level) + (V(outp) + V(outn))/2 - V(vcm)'
Rcm held ctrl 1G noisy=0
.ends ota2_held

* stage-1 side: Cs1 halves a and b, bank halves f and d, gates per phase
.subckt side1 vdd vss in s out vcm input dac az bank
XCa1 s ha sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCa2 s ha sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCb1 s hb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCb2 s hb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
Xia in ha input inputb vdd vss tg_l
Xib in hb input inputb vdd vss tg_l
Xda ha vcm dac dacb vdd vss tg_l
Xdb hb vcm dac dacb vdd vss tg_l
Xaz s out az azb vdd vss tg_xl
XCf t f sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCd t d sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
Xst t s bank bankb vdd vss tg_m
Xsf f out bank bankb vdd vss tg_m
Xsd d out bank bankb vdd vss tg_m
Rdc s out 10Meg noisy=0
Binb inputb vss V = {vdd} - v(input)
Bdab dacb vss V = {vdd} - v(dac)
Bazb azb vss V = {vdd} - v(az)
Bbkb bankb vss V = {vdd} - v(bank)
Cws s vss 15f
Cwha ha vss 40f
Cwhb hb vss 40f
Cwf f vss 20f
Cwd d vss 20f
Cwo out vss 70f
.ends side1

* stage-2 side: Cos, bank halves on s2, autozero, reset, back-end gate and load
.subckt side2 vdd vss g s out vcm bank az rs be bep
XCo1 g s sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCo2 g s sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCf t f sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCd t d sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
Xst t s bank bankb vdd vss tg_m
Xsf f out bank bankb vdd vss tg_m
Xsd d dac bank bankb vdd vss tg_m
Xd0 dac vcm on off vdd vss tg_m
Xaz g out az azb vdd vss tg_m
Xrs s vcm rs rsb vdd vss tg_m
Xbe out bep be beb vdd vss tg_m
XCbe bep vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Rdg g out 10Meg noisy=0
Rds s vcm 10Meg noisy=0
Rdt t vcm 10Meg noisy=0
Von on vss {vdd}
Voff off vss 0
Bbkb bankb vss V = {vdd} - v(bank)
Bazb azb vss V = {vdd} - v(az)
Brsb rsb vss V = {vdd} - v(rs)
Bbeb beb vss V = {vdd} - v(be)
Cws s vss 50f
Cwg g vss 10f
Cwo out vss 30f
.ends side2

* phase 1, stage 1 samples with OTA1 in unity feedback
Vin1 in1s 0 dc 0.9 ac 1
Rin1p in1s in1p 25
Rin1n in1s in1n 25
Xs1p vdd 0 in1p s1p o1p vcm on off on on side1
Xs1n vdd 0 in1n s1n o1n vcm on off on on side1
Xo1 vdd 0 s1n s1p o1p o1n ib1 vcm off on on off ota1_held

* phase 2, stage 1 amplifies onto the bank
Vin2 in2s 0 dc 0.9 ac 1
Rin2p in2s in2p 25
Rin2n in2s in2n 25
Xs2p vdd 0 in2p s2p o2p vcm off on off on side1
Xs2n vdd 0 in2n s2n o2n vcm off on off on side1
Xo2 vdd 0 s2n s2p o2p o2n ib1 vcm on off off on ota1_held

* stage 2 idles with its offset stored
Xs3p vdd 0 g3p s3p o3p vcm off on on off b3p side2
Xs3n vdd 0 g3n s3n o3n vcm off on on off b3n side2
Xo3 vdd 0 g3n g3p o3p o3n ib2 vcm on off off on ota2_held
Vk3 k3 0 dc 0 ac 1
Rk3 k3 0 1k

* stage 2 amplifies into the back end
Xs4p vdd 0 g4p s4p o4p vcm on off off on b4p side2
Xs4n vdd 0 g4n s4n o4n vcm on off off on b4n side2
Xo4 vdd 0 g4n g4p o4p o4n ib2 vcm off on on off ota2_held

* charge probes
* phase 1: Cs1 charge and the bank's, over twice the bank, per volt of input
Ep1 p1 0 vol='(v(s1p) - 0.5*(v(xs1p.ha) + v(xs1p.hb))) - (v(s1n) - 0.5*(v(xs1n.ha) + v(xs1n.hb)))
+ + 0.5*((v(xs1p.t) - 0.5*(v(xs1p.f) + v(xs1p.d))) - (v(xs1n.t) - 0.5*(v(xs1n.f) + v(xs1n.d))))'
* phase 2: the bank voltage, halved to the input
Ep2 p2 0 vol='0.5*((v(xs2p.t) - 0.5*(v(xs2p.f) + v(xs2p.d))) - (v(xs2n.t) - 0.5*(v(xs2n.f) + v(xs2n.d))))'
* stage-2 storage: Cos voltage times (Cb + Cp)/(Cb/2), quartered to the input
Ep3 p3 0 vol='0.53*((v(g3p) - v(s3p)) - (v(g3n) - v(s3n)))'
* stage-2 amplify: the back-end capacitor, quartered to the input
Ep4 p4 0 vol='0.25*(v(b4p) - v(b4n))'

.control
set num_threads=1
set sqrnoise = 0
noise v(p1) Vin1 dec 10 1e5 1e10
setplot noise2
let n1 = 1e6*onoise_total
set n1 = "$&n1"
noise v(p2) Vin2 dec 10 1e5 1e10
setplot noise4
let n2 = 1e6*onoise_total
set n2 = "$&n2"
noise v(p3) Vk3 dec 10 1e5 1e10
setplot noise6
let n3 = 1e6*onoise_total
set n3 = "$&n3"
noise v(p4) Vin1 dec 10 1e5 1e10
setplot noise8
let n4 = 1e6*onoise_total
set n4 = "$&n4"
* plots change with each analysis, so the terms travel as strings
let total = sqrt($n1^2 + $n2^2 + $n3^2 + $n4^2)
echo "sample1_uvrms = $n1"
echo "amplify1_uvrms = $n2"
echo "storage2_uvrms = $n3"
echo "amplify2_uvrms = $n4"
echo "input_uvrms = $&total"
.endc
.end
