# Noise over the limit at the fast corners

Attempt 1. With the first OTAs (fold sources at 0.75 times the tail) the `noise` bench gave 177 uV rms at tt and 125 C. Those OTAs latched under large steps, and the fix ran the fold sources at 1.2 times the tail, so the fold devices' gm is now 1.28 times the input pair's and the sinks' 0.88 times. The noise factor is then about 3 against the 2 of the budget, and the bench gave 226.6 uV rms at tt, 216.6 at ss and 237.4 at ff (low MIM), all at 125 C, against the specification's 230. The terms were even: sampling on Cs1 133, stage-1 amplify 130, stage-2 storage 99 and stage-2 amplify 110 uV rms at ff_hot. The crossings with low passives were worse still: 244.5 at fs and 239.8 at ss.

Attempt 2, a larger input-pair gm/Id. Both input pairs were doubled in width at the same tail current (OTA1 80 units a side, OTA2 40). The pair already sits near weak inversion, so gm rose only a little while its gate capacitance doubled. Sampling and storage fell by 4%, but both amplify terms rose by 4% because the larger summing-node capacitance lowers the feedback factor, and the total did not move: 238.1 at ff_hot and 227.1 at tt (125 C). Not kept.

Attempt 3, larger capacitors. Every term is an OTA or switch noise frozen on a capacitor, and in this architecture stage 1 drives no next-stage load, so its noise bandwidth is set by its own network. Scaling every unit of Cs1, both banks and Cos (and so the load that each amplifier sees) lowers every term at the same gain and feedback factors. Units of 20.6 um gave 225.5 at ff_hot but 232.3 at fs with low passives. Units of 22 um (0.98 pF at typical, 1.31 times the area of the 19.2 um units) give 214.8 at ff_hot and 221.5 at fs with low passives, 193.7 at ff with high passives (all 125 C). Kept. Alone, this slowed both stages by the same 1.31: an 8-step ramp at ss_hot went from 0.156 to 0.302 mV of worst residue error, at the largest residues. So both OTAs were scaled with their capacitors at the same current density: OTA1 to a 220 uA tail (from 170) with 264 uA fold sources, OTA2 to 150 uA (from 110) with 180 uA, and every matched device, cascode and replica ratio with them. The feedback factors and time constants are then those of the first design, the same ramp gives 0.136 mV at ss_hot, and the noise does not move (214.8 at ff_hot, 221.3 at fs with low passives), as it should for noise frozen on a capacitor. The price is about 0.5 mW of supply power.

The bench rebuilt from the cells (not a design change). The bench had been built from copies of stage 1 and stage 2 (a `tg_xl` autozero, a lumped 70 fF output load, CMFB levels set by a controlled source). It now holds `mdac1_core` and `mdac2` themselves in each phase, with the stage-2 comparators and the back end as loads, and its operating point comes from a power-up transient. With the circuit of the first landing (19.2 um units) it gives 213.6 uV rms at tt, 202.2 at ss and 224.6 at ff, all at 125 C, so the row is met. The terms at ff are sampling on Cs1 118.1, stage-1 amplify 125.7, stage-2 storage 94.8 and stage-2 amplify 108.3 uV rms. The sampling term moved most (from 133), and we did not split the difference between copy and cell further. Measured on the old copies, the same circuit gave 226.6 at tt and 237.4 at ff.

Figures: attempts 2 and 3 (noise) are from the `noise` bench as it stood before it was rebuilt from the cells (stage 1 as copies of the network with a `tg_xl` autozero), through `signoff sim` at ff_hot, at tt with temp=125 and at the crossings of `signoff/crossed.toml`. The ramp figures are from 8-step ramps at ss_hot through `signoff sim` (`--at nsteps=8`). The rebuilt bench's figures for the first circuit are from `signoff sim` at 125 C on commit 3334101 (tt, ss_hot, ff_cold and ff_hot); those of the present circuit are in the README.
