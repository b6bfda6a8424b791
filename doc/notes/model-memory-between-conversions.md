# Model residues that missed the transistors step by step

The first model took each bank's stage-1 transfer as a gain and an offset fitted to a few forced-digit conversions, and stage 2 as exact. At tt its worst residue error over the 64-step ramp came within 0.01 mV of the transistors' (0.463 against 0.468 mV), but single steps were off by up to 0.29 mV, 0.11 mV rms. A fit that only lands on the worst step would not hold at other corners or for the sine.

We ran the stage bench on the ramp's own levels and digits and compared it with the transistor ramp of the same corner: it matched within 2 uV at every step but the first and the last (0.05 and 0.03 mV, where the conversions around the ramp differ), so the cells carry the error and the d_cosim sequencer and the stage-1 comparators add nothing to it. A run of 40 conversions with random inputs and forced digits then showed the cause. The stage-1 residue of a conversion depends on the conversion before (its input, its DAC1 level and the DAC2 level that stage 2 applies while stage 1 samples), about 1e-3 of each, and the held stage-2 residue depends on the next input, which the Cs1 bottom plates track while stage 2 amplifies (2e-4). In the ramp these terms follow the steps closely and look like part of each bank's gain. Once they were fitted apart, the fit residual fell from 250 to 15 uV rms.

Fix: the model carries these terms for each bank (`s1_memory_*`, `s2_coupling_*`, see the model document), and the stage bench draws its conversions so that they can be told apart. At tt the model's ramp now meets the transistors to 16 uV at every step, and to 0.1 mV at every corner (the model document gives the figures).

A second failure came with the first draw at ss_cold. Its conversions jumped freely, and two of them went from D1 = -1 to D1 = +1 with the input rising by 0.6 to 0.8 V. Their stage-1 residues were 2.1 and 7.1 mV short, where every other conversion was within 0.6 mV, and the fit residual rose to 1.2 mV rms. The Cs1 bottom plates swing by up to 0.57 V a side when such a conversion starts sampling, and OTA1 at ss_cold does not recover fully within the sampling phase. This is not linear in any term, so the draw is now a walk: the input moves by at most 0.3 V and D1 by at most one from the conversion before, as a 1 MHz full-scale sine does. The ramp never makes such a jump, and the model does not represent it. The sine's largest step, 0.34 V at a zero crossing, can still take D1 from -1 to +1, so the SNDR of the model at ss_cold could read high by that effect. The whole circuit across three zero crossings of that sine (`make sine`, `doc/sine_segment.md`) later showed no such error: the step after the jump was 0.27 mV off at ss_cold once the input lag was taken off.

Figures: the stage bench through `signoff sim signoff/foyfront.toml model` at tt and ss_cold, scratch copies of its deck on the ramp's levels and on 40 random conversions (not committed), and the transistor ramps of the same commit for comparison.

The model later took this recovery on at its cause, with full-scale steps and over-range conversions added to its stage bench (the note on settling and recovery in the model).
