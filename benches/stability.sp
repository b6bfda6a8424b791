foyfront OTA loop stability by Tian's method
.include circuits/ota1.spice
.include circuits/ota2.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/tg.spice

Vdd vdd 0 {vdd}
Vcms vcms 0 0.9
Rcm vcms vcm 10
Ccm vcm 0 1n

.subckt r1a vdd vss vcm oap obp oan obn ca cb pap pbp pan pbn nap nbp nan nbn
* 10 uA from vdd
XRB vdd ibias vss sky130_fd_pr__res_high_po w=1 l=330
Von on vss {vdd}
Voff off vss 0
Vp1 p1 vss 0
Vp1b p1b vss {vdd}
Vp2 p2 vss {vdd}
Vp2b p2b vss 0

* amplifier split at the probe points
Xamp vdd vss inp inn oap oan ibias cb pbp pbn nbp nbn fp fn xp xn refp refn vbp ota1_amp
Xlev vdd vss vcm ibias vbp level ota1_level
Xbpp vdd vss fp refp pap ibias boost_p
Xbpn vdd vss fn refp pan ibias boost_p
Xbnp vdd vss xp refn nap vbp boost_n
Xbnn vdd vss xn refn nan vbp boost_n
Xcmfb vdd vss oap oan ca level vcm p1 p1b p2 p2b off on sccmfb

* DC level of the held CMFB: the charge on its capacitors sets ctrl to
* level + (output common mode - vcm). A 1 Gohm path stands for it and is
* open above a few kHz. Ecm and the 1 Gohm DC paths are bench scaffolding
* for the AC analysis only and sit in no circuit.
Ecm cmdc vss vol='V(level) + (V(oap) + V(oan))/2 - V(vcm)'
Rcm cmdc ca 1G

* stage-1 network, Cs1 in two halves, bank through two tg_m
XCA1p sp bap sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCA2p sp bap sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB1p sp bbp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB2p sp bbp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XIAp src bap off on vdd vss tg_l
XIBp src bbp off on vdd vss tg_l
XDAp vcm bap on off vdd vss tg_l
XDBp vcm bbp on off vdd vss tg_l
XAZp sp obp off on vdd vss tg_m
Rdcp sp obp 1G
XK1p sp k1p on off vdd vss tg_m
XCK1p k1p k2p sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCK2p k1p k2p sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XK2p k2p obp on off vdd vss tg_m
* summing node 0.15 pF, bank bottom plate 75 fF, two comparators
XCSp sp vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCPp k2p vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCC1p obp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCC2p obp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

XCA1n sn ban sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCA2n sn ban sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB1n sn bbn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB2n sn bbn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XIAn src ban off on vdd vss tg_l
XIBn src bbn off on vdd vss tg_l
XDAn vcm ban on off vdd vss tg_l
XDBn vcm bbn on off vdd vss tg_l
XAZn sn obn off on vdd vss tg_m
Rdcn sn obn 1G
XK1n sn k1n on off vdd vss tg_m
XCK1n k1n k2n sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCK2n k1n k2n sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XK2n k2n obn on off vdd vss tg_m
* summing node 0.15 pF, bank bottom plate 75 fF, two comparators
XCSn sn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCPn k2n vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCC1n obn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCC2n obn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

Vsrc srcs vss 0.9
Rsrc srcs src 25
Vin inp sn 0
Vip inn sp 0
.ends r1a

.subckt r1u vdd vss vcm oap obp oan obn ca cb pap pbp pan pbn nap nbp nan nbn
* 10 uA from vdd
XRB vdd ibias vss sky130_fd_pr__res_high_po w=1 l=330
Von on vss {vdd}
Voff off vss 0
Vp1 p1 vss {vdd}
Vp1b p1b vss 0
Vp2 p2 vss 0
Vp2b p2b vss {vdd}

* amplifier split at the probe points
Xamp vdd vss inp inn oap oan ibias cb pbp pbn nbp nbn fp fn xp xn refp refn vbp ota1_amp
Xlev vdd vss vcm ibias vbp level ota1_level
Xbpp vdd vss fp refp pap ibias boost_p
Xbpn vdd vss fn refp pan ibias boost_p
Xbnp vdd vss xp refn nap vbp boost_n
Xbnn vdd vss xn refn nan vbp boost_n
Xcmfb vdd vss oap oan ca level vcm p1 p1b p2 p2b off on sccmfb

* DC level of the held CMFB: the charge on its capacitors sets ctrl to
* level + (output common mode - vcm). A 1 Gohm path stands for it and is
* open above a few kHz. Ecm and the 1 Gohm DC paths are bench scaffolding
* for the AC analysis only and sit in no circuit.
Ecm cmdc vss vol='V(level) + (V(oap) + V(oan))/2 - V(vcm)'
Rcm cmdc ca 1G

* stage-1 network, Cs1 in two halves, bank through two tg_m
XCA1p sp bap sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCA2p sp bap sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB1p sp bbp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB2p sp bbp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XIAp src bap on off vdd vss tg_l
XIBp src bbp on off vdd vss tg_l
XDAp vcm bap off on vdd vss tg_l
XDBp vcm bbp off on vdd vss tg_l
XAZp sp obp on off vdd vss tg_m
XK1p sp k1p on off vdd vss tg_m
XCK1p k1p k2p sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCK2p k1p k2p sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XK2p k2p obp on off vdd vss tg_m
* summing node 0.15 pF, bank bottom plate 75 fF, two comparators
XCSp sp vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCPp k2p vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCC1p obp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCC2p obp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

XCA1n sn ban sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCA2n sn ban sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB1n sn bbn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCB2n sn bbn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XIAn src ban on off vdd vss tg_l
XIBn src bbn on off vdd vss tg_l
XDAn vcm ban off on vdd vss tg_l
XDBn vcm bbn off on vdd vss tg_l
XAZn sn obn on off vdd vss tg_m
XK1n sn k1n on off vdd vss tg_m
XCK1n k1n k2n sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCK2n k1n k2n sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XK2n k2n obn on off vdd vss tg_m
* summing node 0.15 pF, bank bottom plate 75 fF, two comparators
XCSn sn vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCPn k2n vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCC1n obn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCC2n obn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

Vsrc srcs vss 0.9
Rsrc srcs src 25
Vin inp sn 0
Vip inn sp 0
.ends r1u

.subckt r2a vdd vss vcm oap obp oan obn ca cb pap pbp pan pbn nap nbp nan nbn
* 10 uA from vdd
XRB vdd ibias vss sky130_fd_pr__res_high_po w=1 l=330
Von on vss {vdd}
Voff off vss 0
Vp2 p2 vss 0
Vp2b p2b vss {vdd}
Vp1 p1 vss {vdd}
Vp1b p1b vss 0

* amplifier split at the probe points
Xamp vdd vss inp inn oap oan ibias cb pbp pbn nbp nbn fp fn xp xn refp refn vbp ota2_amp
Xlev vdd vss vcm ibias vbp level ota2_level
Xbpp vdd vss fp refp pap ibias boost_p
Xbpn vdd vss fn refp pan ibias boost_p
Xbnp vdd vss xp refn nap vbp boost_n
Xbnn vdd vss xn refn nan vbp boost_n
Xcmfb vdd vss oap oan ca level vcm p2 p2b p1 p1b off on sccmfb

* DC level of the held CMFB: the charge on its capacitors sets ctrl to
* level + (output common mode - vcm). A 1 Gohm path stands for it and is
* open above a few kHz. Ecm and the 1 Gohm DC paths are bench scaffolding
* for the AC analysis only and sit in no circuit.
Ecm cmdc vss vol='V(level) + (V(oap) + V(oan))/2 - V(vcm)'
Rcm cmdc ca 1G

* offset storage, bank halves and the back-end load
* The bank plates are cfp and cdp, apart from the fold nodes fp and fn above.
XCO1p gp sp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCO2p gp sp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCFp sp cfp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCDp sp cdp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XFp cfp obp on off vdd vss tg_m
XDp cdp vcm on off vdd vss tg_m
XBEp obp bep on off vdd vss tg_m
XCBEp bep vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XAZp gp obp off on vdd vss tg_m
XRSp sp vcm off on vdd vss tg_m
Rdcp gp obp 1G
Rdsp sp vcm 1G
* summing node 0.1 pF, bank bottom plates 38 fF each
XCSp sp vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCPFp cfp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCPDp cdp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

XCO1n gn sn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCO2n gn sn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCFn sn cfn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCDn sn cdn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XFn cfn obn on off vdd vss tg_m
XDn cdn vcm on off vdd vss tg_m
XBEn obn ben on off vdd vss tg_m
XCBEn ben vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XAZn gn obn off on vdd vss tg_m
XRSn sn vcm off on vdd vss tg_m
Rdcn gn obn 1G
Rdsn sn vcm 1G
* summing node 0.1 pF, bank bottom plates 38 fF each
XCSn sn vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCPFn cfn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCPDn cdn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

Vin inp gn 0
Vip inn gp 0
.ends r2a

.subckt r2u vdd vss vcm oap obp oan obn ca cb pap pbp pan pbn nap nbp nan nbn
* 10 uA from vdd
XRB vdd ibias vss sky130_fd_pr__res_high_po w=1 l=330
Von on vss {vdd}
Voff off vss 0
Vp2 p2 vss {vdd}
Vp2b p2b vss 0
Vp1 p1 vss 0
Vp1b p1b vss {vdd}

* amplifier split at the probe points
Xamp vdd vss inp inn oap oan ibias cb pbp pbn nbp nbn fp fn xp xn refp refn vbp ota2_amp
Xlev vdd vss vcm ibias vbp level ota2_level
Xbpp vdd vss fp refp pap ibias boost_p
Xbpn vdd vss fn refp pan ibias boost_p
Xbnp vdd vss xp refn nap vbp boost_n
Xbnn vdd vss xn refn nan vbp boost_n
Xcmfb vdd vss oap oan ca level vcm p2 p2b p1 p1b off on sccmfb

* DC level of the held CMFB: the charge on its capacitors sets ctrl to
* level + (output common mode - vcm). A 1 Gohm path stands for it and is
* open above a few kHz. Ecm and the 1 Gohm DC paths are bench scaffolding
* for the AC analysis only and sit in no circuit.
Ecm cmdc vss vol='V(level) + (V(oap) + V(oan))/2 - V(vcm)'
Rcm cmdc ca 1G

* offset storage, bank halves and the back-end load
* The bank plates are cfp and cdp, apart from the fold nodes fp and fn above.
XCO1p gp sp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCO2p gp sp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCFp sp cfp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCDp sp cdp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XFp cfp obp off on vdd vss tg_m
XDp cdp vcm off on vdd vss tg_m
XBEp obp bep off on vdd vss tg_m
XCBEp bep vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XAZp gp obp on off vdd vss tg_m
XRSp sp vcm on off vdd vss tg_m
* summing node 0.1 pF, bank bottom plates 38 fF each
XCSp sp vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCPFp cfp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCPDp cdp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

XCO1n gn sn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCO2n gn sn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCFn sn cfn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XCDn sn cdn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
XFn cfn obn off on vdd vss tg_m
XDn cdn vcm off on vdd vss tg_m
XBEn obn ben off on vdd vss tg_m
XCBEn ben vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XAZn gn obn on off vdd vss tg_m
XRSn sn vcm on off vdd vss tg_m
* summing node 0.1 pF, bank bottom plates 38 fF each
XCSn sn vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCPFn cfn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCPDn cdn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

Vin inp gn 0
Vip inn gp 0
.ends r2u

* start the fold nodes near their operating points, away from a railed-booster solution
.nodeset v(xr1a.fp)={vdd-0.3} v(xr1a.fn)={vdd-0.3}
.nodeset v(xr1u.fp)={vdd-0.3} v(xr1u.fn)={vdd-0.3}
.nodeset v(xr2a.fp)={vdd-0.3} v(xr2a.fn)={vdd-0.3}
.nodeset v(xr2u.fp)={vdd-0.3} v(xr2u.fn)={vdd-0.3}

* probes
Xr1a vdd 0 vcm r1aoap r1aobp r1aoan r1aobn r1aca r1acb r1apap r1apbp r1apan r1apbn r1anap r1anbp r1anan r1anbn r1a
Vtr1aop r1aobp r1aoap dc 0 ac 0
Itr1aop 0 r1aoap dc 0 ac 0
Vtr1aon r1aobn r1aoan dc 0 ac 0
Itr1aon 0 r1aoan dc 0 ac 0
Vtr1ac r1acb r1aca dc 0 ac 0
Itr1ac 0 r1aca dc 0 ac 0
Vtr1app r1apbp r1apap dc 0 ac 0
Itr1app 0 r1apap dc 0 ac 0
Vtr1apn r1apbn r1apan dc 0 ac 0
Itr1apn 0 r1apan dc 0 ac 0
Vtr1anp r1anbp r1anap dc 0 ac 0
Itr1anp 0 r1anap dc 0 ac 0
Vtr1ann r1anbn r1anan dc 0 ac 0
Itr1ann 0 r1anan dc 0 ac 0
Xr1u vdd 0 vcm r1uoap r1uobp r1uoan r1uobn r1uca r1ucb r1upap r1upbp r1upan r1upbn r1unap r1unbp r1unan r1unbn r1u
Vtr1uop r1uobp r1uoap dc 0 ac 0
Itr1uop 0 r1uoap dc 0 ac 0
Vtr1uon r1uobn r1uoan dc 0 ac 0
Itr1uon 0 r1uoan dc 0 ac 0
Vtr1uc r1ucb r1uca dc 0 ac 0
Itr1uc 0 r1uca dc 0 ac 0
Vtr1upp r1upbp r1upap dc 0 ac 0
Itr1upp 0 r1upap dc 0 ac 0
Vtr1upn r1upbn r1upan dc 0 ac 0
Itr1upn 0 r1upan dc 0 ac 0
Vtr1unp r1unbp r1unap dc 0 ac 0
Itr1unp 0 r1unap dc 0 ac 0
Vtr1unn r1unbn r1unan dc 0 ac 0
Itr1unn 0 r1unan dc 0 ac 0
Xr2a vdd 0 vcm r2aoap r2aobp r2aoan r2aobn r2aca r2acb r2apap r2apbp r2apan r2apbn r2anap r2anbp r2anan r2anbn r2a
Vtr2aop r2aobp r2aoap dc 0 ac 0
Itr2aop 0 r2aoap dc 0 ac 0
Vtr2aon r2aobn r2aoan dc 0 ac 0
Itr2aon 0 r2aoan dc 0 ac 0
Vtr2ac r2acb r2aca dc 0 ac 0
Itr2ac 0 r2aca dc 0 ac 0
Vtr2app r2apbp r2apap dc 0 ac 0
Itr2app 0 r2apap dc 0 ac 0
Vtr2apn r2apbn r2apan dc 0 ac 0
Itr2apn 0 r2apan dc 0 ac 0
Vtr2anp r2anbp r2anap dc 0 ac 0
Itr2anp 0 r2anap dc 0 ac 0
Vtr2ann r2anbn r2anan dc 0 ac 0
Itr2ann 0 r2anan dc 0 ac 0
Xr2u vdd 0 vcm r2uoap r2uobp r2uoan r2uobn r2uca r2ucb r2upap r2upbp r2upan r2upbn r2unap r2unbp r2unan r2unbn r2u
Vtr2uop r2uobp r2uoap dc 0 ac 0
Itr2uop 0 r2uoap dc 0 ac 0
Vtr2uon r2uobn r2uoan dc 0 ac 0
Itr2uon 0 r2uoan dc 0 ac 0
Vtr2uc r2ucb r2uca dc 0 ac 0
Itr2uc 0 r2uca dc 0 ac 0
Vtr2upp r2upbp r2upap dc 0 ac 0
Itr2upp 0 r2upap dc 0 ac 0
Vtr2upn r2upbn r2upan dc 0 ac 0
Itr2upn 0 r2upan dc 0 ac 0
Vtr2unp r2unbp r2unap dc 0 ac 0
Itr2unp 0 r2unap dc 0 ac 0
Vtr2unn r2unbn r2unan dc 0 ac 0
Itr2unn 0 r2unan dc 0 ac 0

.control
set num_threads=1
set worst = 999
set booster_fail = 0
set pm1_deg = fail
set cm_pm1_deg = fail
set pm1_uf_deg = fail
set pm2_deg = fail
set cm_pm2_deg = fail
set pm2_uf_deg = fail

* pm1_deg
alter @vtr1aop[acmag] = 1
alter @vtr1aon[acmag] = 1
alter @vtr1aon[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r1aoap) - v(r1aoan))/(v(r1aobp) - v(r1aobn))
alter @vtr1aop[acmag] = 0
alter @vtr1aop[acphase] = 0
alter @vtr1aon[acmag] = 0
alter @vtr1aon[acphase] = 0
alter @itr1aop[acmag] = 1
alter @itr1aon[acmag] = 1
alter @itr1aon[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr1aop) - i(vtr1aon))
let ia = 2 + i(vtr1aop) - i(vtr1aon)
alter @itr1aop[acmag] = 0
alter @itr1aop[acphase] = 0
alter @itr1aon[acmag] = 0
alter @itr1aon[acphase] = 0
let ti = ia/ib
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  set pm1_deg = "$&pm"
  echo "* pm1_deg unity-gain $&fu Hz margin $&pm deg"
end

* cm_pm1_deg
alter @vtr1ac[acmag] = 1
ac dec 20 100k 3g
let tv = -v(r1aca)/v(r1acb)
alter @vtr1ac[acmag] = 0
alter @vtr1ac[acphase] = 0
alter @itr1ac[acmag] = 1
ac dec 20 100k 3g
let ib = -i(vtr1ac)
let ia = 1 + i(vtr1ac)
alter @itr1ac[acmag] = 0
alter @itr1ac[acphase] = 0
let ti = ia/ib
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  set cm_pm1_deg = "$&pm"
  echo "* cm_pm1_deg unity-gain $&fu Hz margin $&pm deg"
end

* boost_r1a_pdm
alter @vtr1app[acmag] = 1
alter @vtr1apn[acmag] = 1
alter @vtr1apn[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r1apap) - v(r1apan))/(v(r1apbp) - v(r1apbn))
alter @vtr1app[acmag] = 0
alter @vtr1app[acphase] = 0
alter @vtr1apn[acmag] = 0
alter @vtr1apn[acphase] = 0
alter @itr1app[acmag] = 1
alter @itr1apn[acmag] = 1
alter @itr1apn[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr1app) - i(vtr1apn))
let ia = 2 + i(vtr1app) - i(vtr1apn)
alter @itr1app[acmag] = 0
alter @itr1app[acphase] = 0
alter @itr1apn[acmag] = 0
alter @itr1apn[acphase] = 0
let ti = ia/ib
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1a_pdm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r1a_pcm
alter @vtr1app[acmag] = 1
alter @vtr1apn[acmag] = 1
alter @vtr1apn[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r1apap) + v(r1apan))/(v(r1apbp) + v(r1apbn))
alter @vtr1app[acmag] = 0
alter @vtr1app[acphase] = 0
alter @vtr1apn[acmag] = 0
alter @vtr1apn[acphase] = 0
alter @itr1app[acmag] = 1
alter @itr1apn[acmag] = 1
alter @itr1apn[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr1app) + i(vtr1apn))
let ia = 2 + i(vtr1app) + i(vtr1apn)
alter @itr1app[acmag] = 0
alter @itr1app[acphase] = 0
alter @itr1apn[acmag] = 0
alter @itr1apn[acphase] = 0
let ti = ia/ib
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1a_pcm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r1a_ndm
alter @vtr1anp[acmag] = 1
alter @vtr1ann[acmag] = 1
alter @vtr1ann[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r1anap) - v(r1anan))/(v(r1anbp) - v(r1anbn))
alter @vtr1anp[acmag] = 0
alter @vtr1anp[acphase] = 0
alter @vtr1ann[acmag] = 0
alter @vtr1ann[acphase] = 0
alter @itr1anp[acmag] = 1
alter @itr1ann[acmag] = 1
alter @itr1ann[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr1anp) - i(vtr1ann))
let ia = 2 + i(vtr1anp) - i(vtr1ann)
alter @itr1anp[acmag] = 0
alter @itr1anp[acphase] = 0
alter @itr1ann[acmag] = 0
alter @itr1ann[acphase] = 0
let ti = ia/ib
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1a_ndm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r1a_ncm
alter @vtr1anp[acmag] = 1
alter @vtr1ann[acmag] = 1
alter @vtr1ann[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r1anap) + v(r1anan))/(v(r1anbp) + v(r1anbn))
alter @vtr1anp[acmag] = 0
alter @vtr1anp[acphase] = 0
alter @vtr1ann[acmag] = 0
alter @vtr1ann[acphase] = 0
alter @itr1anp[acmag] = 1
alter @itr1ann[acmag] = 1
alter @itr1ann[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr1anp) + i(vtr1ann))
let ia = 2 + i(vtr1anp) + i(vtr1ann)
alter @itr1anp[acmag] = 0
alter @itr1anp[acphase] = 0
alter @itr1ann[acmag] = 0
alter @itr1ann[acphase] = 0
let ti = ia/ib
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1a_ncm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* pm1_uf_deg
alter @vtr1uop[acmag] = 1
alter @vtr1uon[acmag] = 1
alter @vtr1uon[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r1uoap) - v(r1uoan))/(v(r1uobp) - v(r1uobn))
alter @vtr1uop[acmag] = 0
alter @vtr1uop[acphase] = 0
alter @vtr1uon[acmag] = 0
alter @vtr1uon[acphase] = 0
alter @itr1uop[acmag] = 1
alter @itr1uon[acmag] = 1
alter @itr1uon[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr1uop) - i(vtr1uon))
let ia = 2 + i(vtr1uop) - i(vtr1uon)
alter @itr1uop[acmag] = 0
alter @itr1uop[acphase] = 0
alter @itr1uon[acmag] = 0
alter @itr1uon[acphase] = 0
let ti = ia/ib
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  set pm1_uf_deg = "$&pm"
  echo "* pm1_uf_deg unity-gain $&fu Hz margin $&pm deg"
end

* boost_r1u_pdm
alter @vtr1upp[acmag] = 1
alter @vtr1upn[acmag] = 1
alter @vtr1upn[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r1upap) - v(r1upan))/(v(r1upbp) - v(r1upbn))
alter @vtr1upp[acmag] = 0
alter @vtr1upp[acphase] = 0
alter @vtr1upn[acmag] = 0
alter @vtr1upn[acphase] = 0
alter @itr1upp[acmag] = 1
alter @itr1upn[acmag] = 1
alter @itr1upn[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr1upp) - i(vtr1upn))
let ia = 2 + i(vtr1upp) - i(vtr1upn)
alter @itr1upp[acmag] = 0
alter @itr1upp[acphase] = 0
alter @itr1upn[acmag] = 0
alter @itr1upn[acphase] = 0
let ti = ia/ib
let t = (ac15.tv*ti - 1)/(ac15.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1u_pdm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r1u_pcm
alter @vtr1upp[acmag] = 1
alter @vtr1upn[acmag] = 1
alter @vtr1upn[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r1upap) + v(r1upan))/(v(r1upbp) + v(r1upbn))
alter @vtr1upp[acmag] = 0
alter @vtr1upp[acphase] = 0
alter @vtr1upn[acmag] = 0
alter @vtr1upn[acphase] = 0
alter @itr1upp[acmag] = 1
alter @itr1upn[acmag] = 1
alter @itr1upn[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr1upp) + i(vtr1upn))
let ia = 2 + i(vtr1upp) + i(vtr1upn)
alter @itr1upp[acmag] = 0
alter @itr1upp[acphase] = 0
alter @itr1upn[acmag] = 0
alter @itr1upn[acphase] = 0
let ti = ia/ib
let t = (ac17.tv*ti - 1)/(ac17.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1u_pcm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r1u_ndm
alter @vtr1unp[acmag] = 1
alter @vtr1unn[acmag] = 1
alter @vtr1unn[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r1unap) - v(r1unan))/(v(r1unbp) - v(r1unbn))
alter @vtr1unp[acmag] = 0
alter @vtr1unp[acphase] = 0
alter @vtr1unn[acmag] = 0
alter @vtr1unn[acphase] = 0
alter @itr1unp[acmag] = 1
alter @itr1unn[acmag] = 1
alter @itr1unn[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr1unp) - i(vtr1unn))
let ia = 2 + i(vtr1unp) - i(vtr1unn)
alter @itr1unp[acmag] = 0
alter @itr1unp[acphase] = 0
alter @itr1unn[acmag] = 0
alter @itr1unn[acphase] = 0
let ti = ia/ib
let t = (ac19.tv*ti - 1)/(ac19.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1u_ndm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r1u_ncm
alter @vtr1unp[acmag] = 1
alter @vtr1unn[acmag] = 1
alter @vtr1unn[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r1unap) + v(r1unan))/(v(r1unbp) + v(r1unbn))
alter @vtr1unp[acmag] = 0
alter @vtr1unp[acphase] = 0
alter @vtr1unn[acmag] = 0
alter @vtr1unn[acphase] = 0
alter @itr1unp[acmag] = 1
alter @itr1unn[acmag] = 1
alter @itr1unn[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr1unp) + i(vtr1unn))
let ia = 2 + i(vtr1unp) + i(vtr1unn)
alter @itr1unp[acmag] = 0
alter @itr1unp[acphase] = 0
alter @itr1unn[acmag] = 0
alter @itr1unn[acphase] = 0
let ti = ia/ib
let t = (ac21.tv*ti - 1)/(ac21.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r1u_ncm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* pm2_deg
alter @vtr2aop[acmag] = 1
alter @vtr2aon[acmag] = 1
alter @vtr2aon[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r2aoap) - v(r2aoan))/(v(r2aobp) - v(r2aobn))
alter @vtr2aop[acmag] = 0
alter @vtr2aop[acphase] = 0
alter @vtr2aon[acmag] = 0
alter @vtr2aon[acphase] = 0
alter @itr2aop[acmag] = 1
alter @itr2aon[acmag] = 1
alter @itr2aon[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr2aop) - i(vtr2aon))
let ia = 2 + i(vtr2aop) - i(vtr2aon)
alter @itr2aop[acmag] = 0
alter @itr2aop[acphase] = 0
alter @itr2aon[acmag] = 0
alter @itr2aon[acphase] = 0
let ti = ia/ib
let t = (ac23.tv*ti - 1)/(ac23.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  set pm2_deg = "$&pm"
  echo "* pm2_deg unity-gain $&fu Hz margin $&pm deg"
end

* cm_pm2_deg
alter @vtr2ac[acmag] = 1
ac dec 20 100k 3g
let tv = -v(r2aca)/v(r2acb)
alter @vtr2ac[acmag] = 0
alter @vtr2ac[acphase] = 0
alter @itr2ac[acmag] = 1
ac dec 20 100k 3g
let ib = -i(vtr2ac)
let ia = 1 + i(vtr2ac)
alter @itr2ac[acmag] = 0
alter @itr2ac[acphase] = 0
let ti = ia/ib
let t = (ac25.tv*ti - 1)/(ac25.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  set cm_pm2_deg = "$&pm"
  echo "* cm_pm2_deg unity-gain $&fu Hz margin $&pm deg"
end

* boost_r2a_pdm
alter @vtr2app[acmag] = 1
alter @vtr2apn[acmag] = 1
alter @vtr2apn[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r2apap) - v(r2apan))/(v(r2apbp) - v(r2apbn))
alter @vtr2app[acmag] = 0
alter @vtr2app[acphase] = 0
alter @vtr2apn[acmag] = 0
alter @vtr2apn[acphase] = 0
alter @itr2app[acmag] = 1
alter @itr2apn[acmag] = 1
alter @itr2apn[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr2app) - i(vtr2apn))
let ia = 2 + i(vtr2app) - i(vtr2apn)
alter @itr2app[acmag] = 0
alter @itr2app[acphase] = 0
alter @itr2apn[acmag] = 0
alter @itr2apn[acphase] = 0
let ti = ia/ib
let t = (ac27.tv*ti - 1)/(ac27.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2a_pdm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r2a_pcm
alter @vtr2app[acmag] = 1
alter @vtr2apn[acmag] = 1
alter @vtr2apn[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r2apap) + v(r2apan))/(v(r2apbp) + v(r2apbn))
alter @vtr2app[acmag] = 0
alter @vtr2app[acphase] = 0
alter @vtr2apn[acmag] = 0
alter @vtr2apn[acphase] = 0
alter @itr2app[acmag] = 1
alter @itr2apn[acmag] = 1
alter @itr2apn[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr2app) + i(vtr2apn))
let ia = 2 + i(vtr2app) + i(vtr2apn)
alter @itr2app[acmag] = 0
alter @itr2app[acphase] = 0
alter @itr2apn[acmag] = 0
alter @itr2apn[acphase] = 0
let ti = ia/ib
let t = (ac29.tv*ti - 1)/(ac29.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2a_pcm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r2a_ndm
alter @vtr2anp[acmag] = 1
alter @vtr2ann[acmag] = 1
alter @vtr2ann[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r2anap) - v(r2anan))/(v(r2anbp) - v(r2anbn))
alter @vtr2anp[acmag] = 0
alter @vtr2anp[acphase] = 0
alter @vtr2ann[acmag] = 0
alter @vtr2ann[acphase] = 0
alter @itr2anp[acmag] = 1
alter @itr2ann[acmag] = 1
alter @itr2ann[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr2anp) - i(vtr2ann))
let ia = 2 + i(vtr2anp) - i(vtr2ann)
alter @itr2anp[acmag] = 0
alter @itr2anp[acphase] = 0
alter @itr2ann[acmag] = 0
alter @itr2ann[acphase] = 0
let ti = ia/ib
let t = (ac31.tv*ti - 1)/(ac31.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2a_ndm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r2a_ncm
alter @vtr2anp[acmag] = 1
alter @vtr2ann[acmag] = 1
alter @vtr2ann[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r2anap) + v(r2anan))/(v(r2anbp) + v(r2anbn))
alter @vtr2anp[acmag] = 0
alter @vtr2anp[acphase] = 0
alter @vtr2ann[acmag] = 0
alter @vtr2ann[acphase] = 0
alter @itr2anp[acmag] = 1
alter @itr2ann[acmag] = 1
alter @itr2ann[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr2anp) + i(vtr2ann))
let ia = 2 + i(vtr2anp) + i(vtr2ann)
alter @itr2anp[acmag] = 0
alter @itr2anp[acphase] = 0
alter @itr2ann[acmag] = 0
alter @itr2ann[acphase] = 0
let ti = ia/ib
let t = (ac33.tv*ti - 1)/(ac33.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2a_ncm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* pm2_uf_deg
alter @vtr2uop[acmag] = 1
alter @vtr2uon[acmag] = 1
alter @vtr2uon[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r2uoap) - v(r2uoan))/(v(r2uobp) - v(r2uobn))
alter @vtr2uop[acmag] = 0
alter @vtr2uop[acphase] = 0
alter @vtr2uon[acmag] = 0
alter @vtr2uon[acphase] = 0
alter @itr2uop[acmag] = 1
alter @itr2uon[acmag] = 1
alter @itr2uon[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr2uop) - i(vtr2uon))
let ia = 2 + i(vtr2uop) - i(vtr2uon)
alter @itr2uop[acmag] = 0
alter @itr2uop[acphase] = 0
alter @itr2uon[acmag] = 0
alter @itr2uon[acphase] = 0
let ti = ia/ib
let t = (ac35.tv*ti - 1)/(ac35.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  set pm2_uf_deg = "$&pm"
  echo "* pm2_uf_deg unity-gain $&fu Hz margin $&pm deg"
end

* boost_r2u_pdm
alter @vtr2upp[acmag] = 1
alter @vtr2upn[acmag] = 1
alter @vtr2upn[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r2upap) - v(r2upan))/(v(r2upbp) - v(r2upbn))
alter @vtr2upp[acmag] = 0
alter @vtr2upp[acphase] = 0
alter @vtr2upn[acmag] = 0
alter @vtr2upn[acphase] = 0
alter @itr2upp[acmag] = 1
alter @itr2upn[acmag] = 1
alter @itr2upn[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr2upp) - i(vtr2upn))
let ia = 2 + i(vtr2upp) - i(vtr2upn)
alter @itr2upp[acmag] = 0
alter @itr2upp[acphase] = 0
alter @itr2upn[acmag] = 0
alter @itr2upn[acphase] = 0
let ti = ia/ib
let t = (ac37.tv*ti - 1)/(ac37.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2u_pdm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r2u_pcm
alter @vtr2upp[acmag] = 1
alter @vtr2upn[acmag] = 1
alter @vtr2upn[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r2upap) + v(r2upan))/(v(r2upbp) + v(r2upbn))
alter @vtr2upp[acmag] = 0
alter @vtr2upp[acphase] = 0
alter @vtr2upn[acmag] = 0
alter @vtr2upn[acphase] = 0
alter @itr2upp[acmag] = 1
alter @itr2upn[acmag] = 1
alter @itr2upn[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr2upp) + i(vtr2upn))
let ia = 2 + i(vtr2upp) + i(vtr2upn)
alter @itr2upp[acmag] = 0
alter @itr2upp[acphase] = 0
alter @itr2upn[acmag] = 0
alter @itr2upn[acphase] = 0
let ti = ia/ib
let t = (ac39.tv*ti - 1)/(ac39.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2u_pcm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r2u_ndm
alter @vtr2unp[acmag] = 1
alter @vtr2unn[acmag] = 1
alter @vtr2unn[acphase] = 180
ac dec 20 100k 3g
let tv = -(v(r2unap) - v(r2unan))/(v(r2unbp) - v(r2unbn))
alter @vtr2unp[acmag] = 0
alter @vtr2unp[acphase] = 0
alter @vtr2unn[acmag] = 0
alter @vtr2unn[acphase] = 0
alter @itr2unp[acmag] = 1
alter @itr2unn[acmag] = 1
alter @itr2unn[acphase] = 180
ac dec 20 100k 3g
let ib = -(i(vtr2unp) - i(vtr2unn))
let ia = 2 + i(vtr2unp) - i(vtr2unn)
alter @itr2unp[acmag] = 0
alter @itr2unp[acphase] = 0
alter @itr2unn[acmag] = 0
alter @itr2unn[acphase] = 0
let ti = ia/ib
let t = (ac41.tv*ti - 1)/(ac41.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2u_ndm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* boost_r2u_ncm
alter @vtr2unp[acmag] = 1
alter @vtr2unn[acmag] = 1
alter @vtr2unn[acphase] = 0
ac dec 20 100k 3g
let tv = -(v(r2unap) + v(r2unan))/(v(r2unbp) + v(r2unbn))
alter @vtr2unp[acmag] = 0
alter @vtr2unp[acphase] = 0
alter @vtr2unn[acmag] = 0
alter @vtr2unn[acphase] = 0
alter @itr2unp[acmag] = 1
alter @itr2unn[acmag] = 1
alter @itr2unn[acphase] = 0
ac dec 20 100k 3g
let ib = -(i(vtr2unp) + i(vtr2unn))
let ia = 2 + i(vtr2unp) + i(vtr2unn)
alter @itr2unp[acmag] = 0
alter @itr2unp[acphase] = 0
alter @itr2unn[acmag] = 0
alter @itr2unn[acphase] = 0
let ti = ia/ib
let t = (ac43.tv*ti - 1)/(ac43.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
if length(fu) > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
  if pm < $worst
    set worst = "$&pm"
  end
  echo "* boost_r2u_ncm unity-gain $&fu Hz margin $&pm deg"
else
  set booster_fail = 1
end

* worst booster loop, or fail if any booster loop had no crossing
set boost_pm_deg = $worst
if $booster_fail eq 1
  set boost_pm_deg = fail
end
echo "pm1_deg = $pm1_deg"
echo "cm_pm1_deg = $cm_pm1_deg"
echo "pm1_uf_deg = $pm1_uf_deg"
echo "pm2_deg = $pm2_deg"
echo "cm_pm2_deg = $cm_pm2_deg"
echo "pm2_uf_deg = $pm2_uf_deg"
echo "boost_pm_deg = $boost_pm_deg"
.endc
.end
