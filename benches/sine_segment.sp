foyfront sine segment: the whole front end on a -1 dBFS 1 MHz sine across a zero crossing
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
* The bin-409 sine of the model's SNDR bench (0.99853 MHz, -1 dBFS) is
* placed so that kept step 6 samples it at -160 mV and step 7 at +170 mV,
* which takes D1 from -1 to +1 in one conversion, the largest jump that the
* sine makes.
.param nsteps=14
.param tstop={tzero + (nsteps + 4)*tconv + 60n}
.param fsine={409*10e6/4096}
.param amplitude={0.6*pow(10, -1/20)}
.param tcross={tzero + 10*tconv + 6.5*tick - 1n + asin(0.16/amplitude)/(6.283185307*fsine)}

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
