# Sine segment on transistors

The model's SNDR comes from a -1 dBFS sine at 0.99853 MHz (bin 409 of 4096). No transistor run holds that sine whole, so `make sine` runs the whole front end (extracted stage-1 core) over 18 conversions of it, placed so that the kept steps cross zero three times, and reads each step's residue error with the ramp's own analysis. The sine moves by up to 0.34 V between samples at a zero crossing, where the ramp moves by 18.75 mV, so this is the case the ramp never makes: a first digit that goes from +1 to -1 or back in one conversion (design review M2).

A residue of a moving input belongs to the input a little before the instant at which the analysis reads it, 1 ns before the fall of `be_sample`, because the input network lags the source. That lag is a timing offset and no conversion error, so `python3 -m foyfront.sine_segment` fits an offset and a lag over the inner steps and prints what is left. The lag grows with the switches' on-resistance, from 1.5 ns at ff to 4.2 ns at ss_cold, which is 0.5 to 3.2 ns after the read instant.

| corner | error as read (mV) | lag (ns) | worst step left (mV) | step after a digit jump (mV) |
|---|---|---|---|---|
| tt | 7.99 | 2.46 | 0.54 | 0.20 |
| ss_cold | 13.83 | 4.22 | 0.74 | 0.27 |
| ss_hot | 12.23 | 3.77 | 0.75 | 0.27 |
| ff_cold | 4.96 | 1.53 | 0.37 | no jump in the segment |
| ff_hot | 5.07 | 1.55 | 0.32 | 0.06 |

Once the lag is off, no step is more than 0.75 mV from its ideal residue, referred to the input, and the conversion after a digit jump is no worse than its neighbours. The ramp of the same corners gives 0.34 to 0.58 mV with no lag to take off, so the steps left here are the same static errors seen on a moving input. The slow recovery of OTA1 that the model's stage bench met at ss_cold came from input steps of 0.6 to 0.8 V, twice what this sine makes.

Figures: `make sine` at commit 60a26d6, five corners, each conversion counted as in the ramp (four discarded, then 14 kept). The "error as read" column is the `error_mv` that the ramp analysis prints, with the lag in it. At ff_cold the digits of this segment happen to change by one at a time, so it has no jump.
