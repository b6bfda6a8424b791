# Operating point against power-up

The whole-circuit benches first started from ngspice's operating point. With switched-capacitor CMFB, floating summing nodes and floating capacitor plates, that point is not unique: dynamic gmin stepping failed, and the solution put OTA2's outputs at 0 V and its gate nodes at 10 mV. Starting the same deck from a supply ramp instead found a different state, in which OTA2's boosters had railed and turned both cascodes off.

Fix: the whole-circuit benches (`ramp`, `power`) start without an operating point (`uic`), with every source ramping from zero in 20 ns before the 200 ns reset, as a chip powers up. The OTA benches that need an operating point (`stability`, `noise`) hold the phase of interest and define the floating nodes with noiseless scaffolding resistors.

Figures: 800 ns copies of the `ramp` deck at tt, one from the operating point and one from a supply ramp, run while designing (not committed).
