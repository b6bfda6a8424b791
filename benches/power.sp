foyfront supply power: the whole front end converting a steady input at 10 MS/s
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

.param tstop={tzero + 4*tconv}

* input at +0.21 V, so both stages use a reference level
Vvp vinpsrc 0 pwl(0 0 20n 1.005)
Vvn vinnsrc 0 pwl(0 0 20n 0.795)

.options klu
.tran 0.5n {tstop} uic

.control
set num_threads=1
save vdd vdd#branch
run

* conversions 2 and 3 after reset, two so that both banks take their turn
* Conversions 0 and 1 are printed as comments, to show that the current has
* settled; 221.875 ns is tzero of frontend.inc.
foreach index 0 1 2 3
  let from = 221.875e-9 + $index*100e-9
  let to = from + 100e-9
  meas tran current avg i(vdd) from=$&from to=$&to
  meas tran voltage avg v(vdd) from=$&from to=$&to
  let conversion_mw = -1e3*current*voltage
  echo "* conversion $index draws $&conversion_mw mW"
end
let from = 221.875e-9 + 2*100e-9
let to = 221.875e-9 + 4*100e-9
meas tran iavg avg i(vdd) from=$&from to=$&to
meas tran vavg avg v(vdd) from=$&from to=$&to
let supply_mw = -1e3*iavg*vavg
echo "supply_mw = $&supply_mw"
.endc
.end
