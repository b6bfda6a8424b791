# Model bench that stopped under its planted fault

The planted OTA2 fault (its tail at m=3 for m=30) must move a figure of the model, but the model bench first stopped without a figure, twice, and so the fault counted as an error and not as a catch.

At tt the bench stopped on its slow ramp. With OTA2 a tenth as fast, the model's transfer no longer reached codes 0 and 1023, and the code-density reader refused any ramp whose end codes were empty, because it took a code's expected count from the mean of the inner codes. The bench knows its own ramp, so the expected count now comes from the ramp's slope over one LSB (about 31.5 samples a code), and a transfer that stops short of an end shows its unreached codes as missing, with a DNL of -1. The reader without a known density still refuses such a ramp.

In the first clean-clone run with the fault (commit 740fdd7), ss_cold stopped in the stage bench: the slew sample moved the stage-2 output by 0.48 V within its window, and the reader refused anything under 0.5 V as no slewing. A stage too slow to cross its range still slews over the part that it covers, so the floor is now 0.2 V, and a stage that moves less still fails.

With both fixes the fault gives an SNDR of 24.4 dB at tt and 21.3 dB at ss_cold, with stage 2's gain at 903 and its time constant at 29.7 ns at tt (against 7081 and 4.1 ns), and the SNDR row fails at every corner. Under the fault the stage-2 slew reads 281 V/us at tt, because the 40% to 80% window of an output that never settles holds no slewing; the fault is caught by SNDR all the same.

A third stop came from the datasheet, not the bench: the model writes the power of DC, taken off before the FFT, as -inf dB, and the spectrum reader refused it. It now reads -inf in the power column as a bin with no power, and still refuses NaN and +inf.

Figures: `signoff sim signoff/foyfront.toml model --corner tt` and `--corner ss_cold` on patched copies of commits 8b2cdca and a6e9988, and the fault check of `.ci/run` at commit a6e9988.
