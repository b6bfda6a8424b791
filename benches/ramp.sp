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

.include benches/frontend.inc

* staircase
.param nsteps=64
.param tfirst={tzero + 3*tconv + 9*tick}
.param tstop={tzero + (nsteps + 4)*tconv + 60n}
.param fullscale=1.2

* staircase input, 25 ohm a side with 0.5 ns edges
* Step k is held from tick 9 of conversion k+3 to tick 9 of conversion k+4,
* so conversion k+4 samples it after four discarded conversions.
Bstep level 0 V = max(0, min({nsteps} - 1, floor((time - tfirst)/tconv) - 1
+ + min(1, ((time - tfirst)/tconv - floor((time - tfirst)/tconv))*200)))
Bvp vinpsrc 0 V = min(1, time/20n)*(0.9 + 0.5*(-0.5*fullscale + (v(level) + 0.5)*fullscale/{nsteps}))
Bvn vinnsrc 0 V = min(1, time/20n)*(0.9 - 0.5*(-0.5*fullscale + (v(level) + 0.5)*fullscale/{nsteps}))

.options klu
.tran 0.5n {tstop} uic

.control
set num_threads=1
save vinpsrc vinnsrc refpsrc refnsrc refp refn vcm betp bebp betn bebn resp resn be_sample clk
+ d1_1 d1_0 d2_1 d2_0 coarse_2 coarse_1 coarse_0 xdut.cha
+ xdut.xmdac1.bka_fp xdut.xmdac1.bka_fn
+ xdut.xmdac1.bkb_fp xdut.xmdac1.bkb_fn
run
* every time point is kept: the residue is read 0.3 ns before an edge
set filetype=binary
write ramp.raw
.endc
.end
