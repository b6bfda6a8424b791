foyfront loop stability on the cells, Tian's method at the ports
.include circuits/tg.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/ota1.spice
.include circuits/ota2.spice
.include circuits/mdac1_core.spice
.include circuits/mdac2.spice
.include circuits/subadc.spice
.include circuits/ladder.spice
.include circuits/bias.spice

Vdd vdd 0 {vdd}

* power-up timer
* The held CMFB capacitors, the summing nodes and the OTA2 gate nodes have
* no DC path, and a plain operating point leaves them where junction gmin
* puts them (OTA1's ctrl at vdd/2 and its outputs near 0.1 V at tt). The
* operating point is therefore the end of a 0.9 us power-up transient
* (ngspice's optran). This timer reads 1 V a microsecond and takes each copy
* through 0.5 us of precharge while the bias starts, 0.2 us of the other phase
* and then its own phase, as after reset.
Itimer 0 clock 1u
Ctimer clock 0 1p

.include benches/stages.inc

Xs vdd 0 clock sa1p sa1n sn1p sn1n sa2p sa2n sn2p sn2n
+ s1bpp s1bpn s1bnp s1bnn s1gpp s1gpn s1gnp s1gnn s2bpp s2bpn s2bnp s2bnn s2gpp s2gpn s2gnp s2gnn stages p2=0
Xa vdd 0 clock aa1p aa1n an1p an1n aa2p aa2n an2p an2n
+ a1bpp a1bpn a1bnp a1bnn a1gpp a1gpn a1gnp a1gnn a2bpp a2bpn a2bnp a2bnn a2gpp a2gpn a2gnp a2gnn stages p2=1

* Tian probes, a voltage in series from the network side and a current into the amplifier side
Vsp1 sn1p sa1p dc 0 ac 0
Isp1 0 sa1p dc 0 ac 0
Vsn1 sn1n sa1n dc 0 ac 0
Isn1 0 sa1n dc 0 ac 0
Vsp2 sn2p sa2p dc 0 ac 0
Isp2 0 sa2p dc 0 ac 0
Vsn2 sn2n sa2n dc 0 ac 0
Isn2 0 sa2n dc 0 ac 0
Vap1 an1p aa1p dc 0 ac 0
Iap1 0 aa1p dc 0 ac 0
Van1 an1n aa1n dc 0 ac 0
Ian1 0 aa1n dc 0 ac 0
Vap2 an2p aa2p dc 0 ac 0
Iap2 0 aa2p dc 0 ac 0
Van2 an2n aa2n dc 0 ac 0
Ian2 0 aa2n dc 0 ac 0

* booster probes, a voltage in series from the gate and a current into the booster output
Vbs1pp s1gpp s1bpp dc 0 ac 0
Ibs1pp 0 s1bpp dc 0 ac 0
Vbs1pn s1gpn s1bpn dc 0 ac 0
Ibs1pn 0 s1bpn dc 0 ac 0
Vbs1np s1gnp s1bnp dc 0 ac 0
Ibs1np 0 s1bnp dc 0 ac 0
Vbs1nn s1gnn s1bnn dc 0 ac 0
Ibs1nn 0 s1bnn dc 0 ac 0
Vbs2pp s2gpp s2bpp dc 0 ac 0
Ibs2pp 0 s2bpp dc 0 ac 0
Vbs2pn s2gpn s2bpn dc 0 ac 0
Ibs2pn 0 s2bpn dc 0 ac 0
Vbs2np s2gnp s2bnp dc 0 ac 0
Ibs2np 0 s2bnp dc 0 ac 0
Vbs2nn s2gnn s2bnn dc 0 ac 0
Ibs2nn 0 s2bnn dc 0 ac 0
Vba1pp a1gpp a1bpp dc 0 ac 0
Iba1pp 0 a1bpp dc 0 ac 0
Vba1pn a1gpn a1bpn dc 0 ac 0
Iba1pn 0 a1bpn dc 0 ac 0
Vba1np a1gnp a1bnp dc 0 ac 0
Iba1np 0 a1bnp dc 0 ac 0
Vba1nn a1gnn a1bnn dc 0 ac 0
Iba1nn 0 a1bnn dc 0 ac 0
Vba2pp a2gpp a2bpp dc 0 ac 0
Iba2pp 0 a2bpp dc 0 ac 0
Vba2pn a2gpn a2bpn dc 0 ac 0
Iba2pn 0 a2bpn dc 0 ac 0
Vba2np a2gnp a2bnp dc 0 ac 0
Iba2np 0 a2bnp dc 0 ac 0
Vba2nn a2gnn a2bnn dc 0 ac 0
Iba2nn 0 a2bnn dc 0 ac 0

.control
set num_threads=1
foreach figure pm1_deg cm_pm1_deg pm1_uf_deg pm2_deg cm_pm2_deg pm2_uf_deg
  set $figure = fail
end

* operating point from power-up, kept beside each AC plot
optran 0 0 0 10n 0.9u 0
option keepopinfo

* probe sources
* An alter of acmag or acphase holds for every later analysis, so every AC run
* below first turns all of them off and then drives only its own.
set probes = ( vsp1 isp1 vsn1 isn1 vsp2 isp2 vsn2 isn2 vap1 iap1 van1 ian1 vap2 iap2 van2 ian2 )
foreach group s1 s2 a1 a2
  foreach side pp pn np nn
    set probes = ( $probes vb{$group}{$side} ib{$group}{$side} )
  end
end

* differential voltage drives
foreach probe $probes
  alter @{$probe}[acmag] = 0
  alter @{$probe}[acphase] = 0
end
alter @vap1[acmag] = 1
alter @van1[acmag] = 1
alter @van1[acphase] = 180
alter @vsp1[acmag] = 1
alter @vsn1[acmag] = 1
alter @vsn1[acphase] = 180
alter @vsp2[acmag] = 1
alter @vsn2[acmag] = 1
alter @vsn2[acphase] = 180
alter @vap2[acmag] = 1
alter @van2[acmag] = 1
alter @van2[acphase] = 180
ac dec 20 100k 3g
let cm = (op1.sa1p + op1.sa1n)/2
echo "amp1_cm_sample_v = $&cm"
let cm = (op1.aa1p + op1.aa1n)/2
echo "amp1_cm_amplify_v = $&cm"
let cm = (op1.sa2p + op1.sa2n)/2
echo "amp2_cm_amplify_v = $&cm"
let cm = (op1.aa2p + op1.aa2n)/2
echo "amp2_cm_idle_v = $&cm"
let tva1 = -(v(aa1p) - v(aa1n))/(v(an1p) - v(an1n))
let tvs1 = -(v(sa1p) - v(sa1n))/(v(sn1p) - v(sn1n))
let tvs2 = -(v(sa2p) - v(sa2n))/(v(sn2p) - v(sn2n))
let tva2 = -(v(aa2p) - v(aa2n))/(v(an2p) - v(an2n))

* common-mode current drives
* Each kind of drive has a run of its own: the extracted core is not exactly
* symmetric, and a common-mode drive in the same run leaks into the
* differential figures.
foreach probe $probes
  alter @{$probe}[acmag] = 0
  alter @{$probe}[acphase] = 0
end
alter @iap1[acmag] = 1
alter @ian1[acmag] = 1
alter @isp2[acmag] = 1
alter @isn2[acmag] = 1
ac dec 20 100k 3g

* common-mode loops
* The CMFB senses the OTA outputs inside the cell, behind amp1 and behind
* mdac2's out2, so no port opens its loop. Its loop gain is read from the
* admittances a side at the probe: yamp into the amplifier side with the CMFB
* acting, ynet into the network side, and the amplifier node's own
* capacitance taken from yamp at 3 GHz, where the CMFB has no gain left:
* T = (yamp - jwC)/(jwC + ynet). This is an estimate, about 2 degrees high
* against a break at ctrl in a scratch copy of the cells at tt.
let top = length(frequency) - 1
let omega = 2*pi*real(frequency)
let vside = (v(aa1p) + v(aa1n))/2
let ynet = -(i(vap1) + i(van1))/2/vside
let yamp = (1 + (i(vap1) + i(van1))/2)/vside
let cown = imag(yamp[top])/omega[top]
let loop_cm_pm1_deg = (yamp - j(omega*cown))/(j(omega*cown) + ynet)
let vside = (v(sa2p) + v(sa2n))/2
let ynet = -(i(vsp2) + i(vsn2))/2/vside
let yamp = (1 + (i(vsp2) + i(vsn2))/2)/vside
let cown = imag(yamp[top])/omega[top]
let loop_cm_pm2_deg = (yamp - j(omega*cown))/(j(omega*cown) + ynet)
set loops = ( cm_pm1_deg cm_pm2_deg )
foreach name $loops
  let gain = loop_$name
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  let top = length(gain_db) - 1
  if gain_db[0] > 0 & gain_db[top] < 0
    meas ac fu when gain_db=0 fall=1
    meas ac phase find gain_deg at=fu
    let margin = 180 + phase
    echo "* $name crosses 0 dB at $&fu Hz, margin $&margin deg"
    set $name = "$&margin"
  else
    echo "* $name has no 0 dB crossing"
  end
end

* differential current drives
foreach probe $probes
  alter @{$probe}[acmag] = 0
  alter @{$probe}[acphase] = 0
end
alter @iap1[acmag] = 1
alter @ian1[acmag] = 1
alter @ian1[acphase] = 180
alter @isp1[acmag] = 1
alter @isn1[acmag] = 1
alter @isn1[acphase] = 180
alter @isp2[acmag] = 1
alter @isn2[acmag] = 1
alter @isn2[acphase] = 180
alter @iap2[acmag] = 1
alter @ian2[acmag] = 1
alter @ian2[acphase] = 180
ac dec 20 100k 3g
let tia1 = (2 + i(vap1) - i(van1))/(i(van1) - i(vap1))
let tis1 = (2 + i(vsp1) - i(vsn1))/(i(vsn1) - i(vsp1))
let tis2 = (2 + i(vsp2) - i(vsn2))/(i(vsn2) - i(vsp2))
let tia2 = (2 + i(vap2) - i(van2))/(i(van2) - i(vap2))
let loop_pm1_deg = (ac1.tva1*tia1 - 1)/(ac1.tva1 + tia1 + 2)
let loop_pm1_uf_deg = (ac1.tvs1*tis1 - 1)/(ac1.tvs1 + tis1 + 2)
let loop_pm2_deg = (ac1.tvs2*tis2 - 1)/(ac1.tvs2 + tis2 + 2)
let loop_pm2_uf_deg = (ac1.tva2*tia2 - 1)/(ac1.tva2 + tia2 + 2)
set loops = ( pm1_deg pm1_uf_deg pm2_deg pm2_uf_deg )
foreach name $loops
  let gain = loop_$name
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  let top = length(gain_db) - 1
  if gain_db[0] > 0 & gain_db[top] < 0
    meas ac fu when gain_db=0 fall=1
    meas ac phase find gain_deg at=fu
    let margin = 180 + phase
    echo "* $name crosses 0 dB at $&fu Hz, margin $&margin deg"
    set $name = "$&margin"
  else
    echo "* $name has no 0 dB crossing"
  end
end

* gain boosters
* The two boosters of a kind (p on fp and fn, n on xp and xn) are driven
* together, differentially and then in common mode, while the other kind's
* loops stay closed. OTA1 and OTA2 in both copies are driven at once, as the
* main loops are.
set boost_pm_deg = fail
set worst = 999
foreach kind p n
  foreach angle 180 0
    set mode = cm
    if $angle > 90
      set mode = dm
    end
    foreach probe $probes
      alter @{$probe}[acmag] = 0
      alter @{$probe}[acphase] = 0
    end
    foreach group s1 s2 a1 a2
      alter @vb{$group}{$kind}p[acmag] = 1
      alter @vb{$group}{$kind}n[acmag] = 1
      alter @vb{$group}{$kind}n[acphase] = $angle
    end
    ac dec 20 100k 3g
    set vplot = $curplot
    foreach probe $probes
      alter @{$probe}[acmag] = 0
      alter @{$probe}[acphase] = 0
    end
    foreach group s1 s2 a1 a2
      alter @ib{$group}{$kind}p[acmag] = 1
      alter @ib{$group}{$kind}n[acmag] = 1
      alter @ib{$group}{$kind}n[acphase] = $angle
    end
    ac dec 20 100k 3g
    foreach group s1 s2 a1 a2
      let bp = {$vplot}.{$group}b{$kind}p
      let bn = {$vplot}.{$group}b{$kind}n
      let gp = {$vplot}.{$group}g{$kind}p
      let gn = {$vplot}.{$group}g{$kind}n
      let ip = i(vb{$group}{$kind}p)
      let in = i(vb{$group}{$kind}n)
      if $angle > 90
        let tv = -(bp - bn)/(gp - gn)
        let ti = (2 + ip - in)/(in - ip)
      else
        let tv = -(bp + bn)/(gp + gn)
        let ti = -(2 + ip + in)/(ip + in)
      end
      let gain = (tv*ti - 1)/(tv + ti + 2)
      let gain_db = db(gain)
      let gain_deg = 180/pi*cph(gain)
      let top = length(gain_db) - 1
      if gain_db[0] > 0 & gain_db[top] < 0
        meas ac fu when gain_db=0 fall=1
        meas ac phase find gain_deg at=fu
        let margin = 180 + phase
        echo "* booster {$kind} {$mode} {$group} crosses 0 dB at $&fu Hz, margin $&margin deg"
        if margin < $worst
          set worst = "$&margin"
        end
      else
        echo "* booster {$kind} {$mode} {$group} has no 0 dB crossing"
        set worst = -999
      end
    end
  end
end
if $worst > -999
  set boost_pm_deg = "$worst"
end

* figures
echo "pm1_deg = $pm1_deg"
echo "cm_pm1_deg = $cm_pm1_deg"
echo "pm1_uf_deg = $pm1_uf_deg"
echo "pm2_deg = $pm2_deg"
echo "cm_pm2_deg = $cm_pm2_deg"
echo "pm2_uf_deg = $pm2_uf_deg"
echo "boost_pm_deg = $boost_pm_deg"
.endc
.end
