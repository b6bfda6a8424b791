# Model terms that hid settling and recovery

The first model took each stage's settling time constant from the unity crossing of its amplify loop (6.63 ns for stage 1 at ss_cold) and fitted free gains on the input and on the DAC level of each bank. Those "ratio" terms ran from -0.089% at ff_hot to +0.35% at ss_cold, where the capacitors of the extracted core give ratios of -5e-5 to +6e-5. The fit was putting other effects into them, and the model had no term for a large step between conversions.

We looked at the stage bench's own waveforms at tt. In the amplify phase the bank voltage settles faster near the end than the crossover says (about 3 ns over the last 20 ns at tt, against 5 ns), so fast settling leaves almost nothing at the release. The summing node during sampling told more. When sampling starts, the Cs1 bottom plates step from the DAC1 level of the conversion before (half a) and vcm (half b) to the input, and the summing node jumps by about a quarter of 2 Vs - D1' Vref. OTA1 takes that back in unity feedback, but at the release it still holds about 8e-4 of it at tt, a slow tail that follows the kick's sign. That charge goes to the bank, so it reads as a gain on Vs and a coupling to D1' Vref, which is where the first fit put it (a Vs gain of -4.3e-4 and a D1' term of +4.5e-4 at tt, the ratio of 2 to 1 that the kick has). The same bench at half the conversion rate (every PWL time of the stage schedule doubled, a scratch run at tt) moved the stage-1 residues by up to 0.66 mV, and the share that grew with the step went from 1e-3 to 3e-5.

At ss_cold the recovery is not linear. After the recovery pattern's full-scale steps (kicks of 1.5 to 1.7 V) the summing node slews at about 17 V/us for most of the sampling phase and is still 1 to 2.4 mV off at the release, and the stage-1 residue is up to 9.3 mV off. A linear term cannot carry this, so the model takes what a single pole with a slew limit leaves of the kick at the release, with the time constant and slew rate searched on a grid against the stage bench's held residues.

A second fault came with it. The switch charge had been read from the step of the floating summing node at its release, times 1/beta1. At ss_cold the node is still recovering when it is released, so the step held part of the recovery, and the switch-charge fit left 0.72 mV rms. The switch charge is now fitted with the other stage-1 terms, as an input-proportional share common to both banks, and each bank's offset holds its constant part.

Fix: the capacitor ratios come from the netlist's capacitances, the fast time constant from the late half of each stage's step in the stage bench, the slow tail as a share of the step fitted with the other terms, and the recovery from a pattern of full-scale steps and over-range conversions added to the stage bench. The stage-1 fit then leaves 23 uV rms at tt and 136 uV rms at ss_cold over 43 conversions, against 12 and 53 to 70 uV rms before, when the ratios were free and the pattern held no large step. The model document gives the terms and their figures.

Figures: the stage bench and model bench through `signoff sim signoff/foyfront.toml model` at tt and ss_cold on commit f5d8487 and on the working tree that became the commit of this note; the half-rate stage bench is a scratch copy of the tt run folder with every time of `schedule.inc` doubled (not committed).
