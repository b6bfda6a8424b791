foyfront sine segment: the whole front end on a -1 dBFS sine of any bin across its zero crossings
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

* sine segment
* A -1 dBFS sine in bin `bin` of 4096 at 10 MS/s (bin 409 is the model's
* SNDR sine, 0.99853 MHz). A rising zero crossing is placed halfway between
* the read instants of kept steps 6 and 7, so a 1 MHz sine takes D1 from -1
* to +1 there, the largest jump that it makes, and a sine near half the
* rate crosses zero between every two conversions at almost full scale.
.param bin=409
.param nsteps=14
.param tstop={tzero + (nsteps + 4)*tconv + 60n}
.param fsine={bin*10e6/4096}
.param amplitude={0.6*pow(10, -1/20)}
.param tcross={tzero + 10.5*tconv + 6.5*tick - 1n}

* 25 ohm a side with the source's own slope
Bvp vinpsrc 0 V = min(1, time/20n)*(0.9 + 0.5*{amplitude}*sin(6.283185307*{fsine}*(time - {tcross})))
Bvn vinnsrc 0 V = min(1, time/20n)*(0.9 - 0.5*{amplitude}*sin(6.283185307*{fsine}*(time - {tcross})))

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
