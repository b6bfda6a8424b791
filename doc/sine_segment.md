# Sine segment on transistors

The model's SNDR comes from -1 dBFS sines of 4096 points. No transistor run holds such a sine whole, so `make sine` runs the whole front end (extracted stage-1 core) over 18 conversions of one, in any bin (`BIN`, default 409, 0.99853 MHz), and reads each step's residue error with the ramp's own analysis. A rising zero crossing of the sine is placed halfway between the read instants of kept steps 6 and 7. In bin 409 the input then moves by up to 0.33 V between samples and takes D1 from -1 to +1 at the crossing, the case the ramp never makes (design review M2). In bin 2047 (4.998 MHz) the sine crosses zero between every two conversions, each sample sits near a peak, and every conversion steps by almost the whole full scale.

A residue of a moving input belongs to the input a little before the instant at which the analysis reads it, 1 ns before the fall of `be_sample`, because the input network and OTA1's tracking lag the source. That lag is a timing offset and no conversion error, so `python3 -m foyfront.sine_segment` takes it off as an exact delay of the sine, fitted with an offset over the inner steps, and prints what is left. At the peaks a lag only shrinks the input, as a gain error does, so a segment whose samples all sit near its peaks cannot give its own lag: `LAG_NS` (or `--lag-ns`) then gives it, from a segment in bin 409 at the same corner.

With `--model-params` the same command runs the model on the inputs that the transistor table read (the discarded conversions on the sine's own values) and prints, for every step, the transistors' error less the lag's share and less the model's error. `make sine` takes the model's parameters from `MODEL_RUNS/CORNER/model_params.txt`, or runs the model bench at that corner first.

## Results

Bin 409, five corners, at commit 60a26d6 (the crossing then placed so that step 6 read -160 mV):

| corner | error as read (mV) | lag (ns) | worst step left (mV) | step after a digit jump (mV) |
|---|---|---|---|---|
| tt | 7.99 | 2.46 | 0.54 | 0.20 |
| ss_cold | 13.83 | 4.22 | 0.74 | 0.27 |
| ss_hot | 12.23 | 3.77 | 0.75 | 0.27 |
| ff_cold | 4.96 | 1.53 | 0.37 | no jump in the segment |
| ff_hot | 5.07 | 1.55 | 0.32 | 0.06 |

At tt with the crossing halfway between steps 6 and 7 and the model compared, on the circuit of commit f5d8487 (`signoff sim benches/records.toml sine_segment --corner tt --samples 0 --at bin=N`, then the comparison with the model parameters of `signoff sim signoff/foyfront.toml model --corner tt` on commit 6984ef7):

| bin | frequency (MHz) | lag (ns) | worst step left (mV) | worst step against the model (mV) |
|---|---|---|---|---|
| 409 | 0.999 | 2.50 (fitted) | 0.42 | 0.16 |
| 2047 | 4.998 | 2.50 (given, from bin 409) | 2.99 | 2.69 |

In bin 409 the model meets every step within 0.16 mV once the lag is off. In bin 2047 the transistors are 3.8 to 4.6 mV short of the ideal residue at every step as read, growing by about 0.06 mV a conversion through the segment, and 2.0 to 2.7 mV short of the model once a pure delay of 2.50 ns is taken off; the model, fitted on the stage bench, is 0.39 mV short there. Part of this may still be lag. A pure delay of 2.5 ns takes 1.6 mV off a 535 mV peak at 5 MHz, but a first-order low-pass of the same delay takes twice that, and samples at the peaks cannot tell the two apart, nor either from a gain error. The growth through the segment is no lag. A segment whose samples stay off the peaks near half the rate, or the input network's response from a bench of its own, would settle it; neither was run.

After the sampling clamp (design review M2) and the OTA1 bias of 15 uA, we ran the segment once near half the rate with its samples off the peaks, so that its own lag can be fitted: bin 1999 (4.880 MHz) at tt, `make sine BIN=1999 SINE_CORNERS=tt` on commit 347e615, with the model's parameters from the model bench at tt of the same commit. The samples drift from the peaks by 4.3 degrees a conversion.

| bin | frequency (MHz) | lag (ns) | worst step left (mV) | worst step against the model (mV) |
|---|---|---|---|---|
| 1999 | 4.880 | 1.80 (fitted) | 1.74 | 1.70 |

The check near half the rate misses its 0.25 mV. The steps left against the model alternate in sign with the input, -1.70 mV after a positive sample and +1.57 mV after a negative one, and shrink steadily through the segment to 0.76 mV. That is the shape of a gain error on the held input that fades as the samples leave the peaks, so most of it is probably still the input network's response, which a pure delay does not describe. The model carries no input network. The `steps` bench takes the same full-scale alternation with a settled input, and there the transistors stay within the residue limit at every corner, which points the same way. A bench of the input network's own response at 5 MHz was not run.

The slow recovery of OTA1 that the model's stage bench met at ss_cold came from input steps of 0.6 to 0.8 V, twice what the 1 MHz sine makes; the model now carries it, fitted on full-scale steps of its stage bench.
