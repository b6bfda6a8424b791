foyfront steps: the whole front end after full-scale steps and over-range conversions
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

* input pattern, 25 ohm a side with 0.5 ns edges
* Each value is held from tick 9 of the conversion before the one that
* samples it, and the four discarded conversions take the first value.
.include benches/steps_pattern.inc
.param tstop={tzero + (nsteps + 4)*tconv + 60n}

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
write steps.raw
.endc
.end
