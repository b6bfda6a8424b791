# Operating point of the held CMFB and summing nodes

Once the stability bench was built from `mdac1_core` and `mdac2`, its plain operating point had OTA1's output common mode at 0.06 V in the amplify phase and 0.12 V while sampling, and OTA2's near 0.08 V, at tt. The held CMFB's `ctrl` node has no DC path in any phase, so ngspice's junction gmin set it at vdd/2 (0.8995 V against a level of 0.734 V), and the common-mode sink then pulled both outputs to the rail. Lowering gmin to 1e-18 only moved `ctrl` to 0.15 V. The summing nodes and the OTA2 gate nodes have no DC path either, so their levels were equally arbitrary. A common-mode servo on the output ports held the outputs at `vcm`, but it had to supply 183 uA a side, so that operating point was no better.

Fix: the stability, core-loop and noise benches take their operating point from a power-up transient (ngspice's `optran`, 0.9 us) in which a bench timer holds the precharge for 0.5 us, runs the other phase for 0.2 us and then holds the bench's own phase, as the sequencer does after reset. The cells are not touched. The output common modes then sit within 8 mV of `vcm` at tt, ss_hot and ff_cold (0.898 to 0.907 V), and the stability and core-loop benches print them.

Figures: the `stability` bench through `signoff sim` at tt, before and after the change.
