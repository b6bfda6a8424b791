foyfront ramp: the whole front end converting a full-scale staircase at 10 MS/s
.include circuits/tg.spice
.include circuits/ota1.spice
.include circuits/ota2.spice
.include circuits/boost.spice
.include circuits/sccmfb.spice
.include circuits/mdac1_core.spice
.include circuits/mdac2.spice
.include circuits/subadc.spice
.include circuits/ladder.spice
.include circuits/bias.spice
.include circuits/drivers.spice
.include circuits/foyfront.spice

.model seqcosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=20p)

* timing
* clk rises at 3.125 ns + n 6.25 ns, rst_n rises at 200 ns, and the first
* tick 0 after two synchroniser stages and the parked tick 14 is at 221.875 ns.
.param nsteps=64
.param tick=6.25n
.param tconv=100n
.param tzero=221.875n
.param tfirst={tzero + 3*tconv + 9*tick}
.param tstop={tzero + (nsteps + 4)*tconv + 60n}
.param fullscale=1.2

* supplies and references, 10 ohm and 1 nF at each reference pin
* Every source ramps up from zero in 20 ns and the run starts without an
* operating point, as the chip powers up; an operating point can land the
* switched-capacitor loops in states that no power-up reaches.
Vdd vddsrc 0 pwl(0 0 20n {vdd})
Rdd vddsrc vdd 0.1
Vrp refpsrc 0 pwl(0 0 20n 1.2)
Rrp refpsrc refp 10
Crp refp 0 1n
Vrn refnsrc 0 pwl(0 0 20n 0.6)
Rrn refnsrc refn 10
Crn refn 0 1n
Vcm vcmsrc 0 pwl(0 0 20n 0.9)
Rcm vcmsrc vcm 10
Ccm vcm 0 1n

* clock and reset, 50 ohm with 0.2 ns edges
Vclk clksrc 0 pulse(0 {vdd} 3.025n 0.2n 0.2n 2.925n {tick})
Rclk clksrc clk 50
Vrst rstsrc 0 pwl(0 0 200n 0 200.5n {vdd})
Rrst rstsrc rst_n 50

* staircase input, 25 ohm a side with 0.5 ns edges
* Step k is held from tick 9 of conversion k+3 to tick 9 of conversion k+4,
* so conversion k+4 samples it after four discarded conversions.
Bstep level 0 V = max(0, min({nsteps} - 1, floor((time - tfirst)/tconv) - 1
+ + min(1, ((time - tfirst)/tconv - floor((time - tfirst)/tconv))*200)))
Bvp vinpsrc 0 V = min(1, time/20n)*(0.9 + 0.5*(-0.5*fullscale + (v(level) + 0.5)*fullscale/{nsteps}))
Bvn vinnsrc 0 V = min(1, time/20n)*(0.9 - 0.5*(-0.5*fullscale + (v(level) + 0.5)*fullscale/{nsteps}))
Rvp vinpsrc vinp 25
Rvn vinnsrc vinn 25

* device under test
Xdut vdd 0 vinp vinn refp refn vcm clk rst_n resp resn be_sample
+ d1_1 d1_0 d2_1 d2_0 coarse_2 coarse_1 coarse_0 foyfront

* back end: 0.25 pF a side, bottom-plate sampled at the fall of be_sample
* The bottom plates leave vcm at the fall of be_sample and the top plates
* leave the residue two gate delays later, so the top switches' charge
* lands on floating plates and the held voltage is free of it.
XMb1p bd1 be_sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb1n bd1 be_sample 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2p bel bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb2n bel bd1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3p belb bel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb3n belb bel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbtp resp betp bel belb vdd 0 tg_m
Xbtn resn betn bel belb vdd 0 tg_m
XCbp betp bebp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbn betn bebn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMbbp bebp be_sample vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMbbn bebn be_sample vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

.options klu
.tran 0.5n {tstop} uic

.control
set num_threads=1
save vinpsrc vinnsrc refpsrc refnsrc refp refn vcm betp bebp betn bebn resp resn be_sample clk
+ d1_1 d1_0 d2_1 d2_0 coarse_2 coarse_1 coarse_0 xdut.cha
run
* every time point is kept: the residue is read 0.3 ns before an edge
set filetype=binary
write ramp.raw
.endc
.end
