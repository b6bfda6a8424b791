# Residue-error margin and OTA1's bias

With the sampling clamp (the note on the step recovery) and the differential common-centroid array in place, the ramp's worst residue error was 0.32 mV at tt, 0.44 at ss_cold and 0.50 at ss_hot, against the 0.9 mV limit and an aim of 0.30 mV at every corner. The model's budget at ss_hot put -0.19 mV on OTA1's finite gain and -0.19 mV on settling, and at tt -0.15 mV on OTA1's gain. Both fall with more OTA1 current: settling directly, and the gain because the boosters' own bias scales with it and their pole moves up.

OTA1's bias comes from the copy `XMO1` of the bias core, outside the drawn core, so we tried it wider in scratch copies of the project:

| OTA1 bias at tt | tt | ss_cold | ss_hot | ff_hot | steps, ss_cold / ss_hot / ff_hot | power at tt |
|---|---|---|---|---|---|---|
| 10 uA | 0.322 | 0.445 | 0.504 | 0.273 | 0.306 / 0.525 / 0.434 | 2.10 mW |
| 12.5 uA | 0.261 | 0.230 | 0.346 | | - / 0.371 / 0.461 | 2.37 mW |
| 15 uA | 0.210 | 0.333 | 0.305 | 0.187 | 0.288 / 0.312 / 0.447 | 2.64 mW |

Figures are the ramp's `error_mv` in mV, from `signoff sim signoff/foyfront.toml ramp --corner C --samples 0` (and `steps`, `power`) on the files of commit 59ce4ba with only `XMO1` changed. A dash is a run that was not made. The 15 uA steps figure at ss_hot and its power are from the clean-clone CI run of commit facd361, which repeats the scratch figures of that row exactly. The stage-1 margins at ff_cold and ff_hot and the noise at tt stayed within 2 degrees and 4 uV of the 10 uA figures.

We took 15 uA. It does not reach 0.30 mV at ss_cold, where the 12.5 uA copy did better, so the error there is not a monotonic function of the current. At ss_cold the clamp leaves OTA1's output common mode and the boosters in a state that depends on the current when amplification starts, and amplification settles for only about six time constants. Reaching 0.30 mV at every corner needs OTA1's own loop gain and bandwidth raised in the drawn core (a larger beta1 through less summing-node capacitance to ground, or the boosters' pole above 100 kHz), which was not tried.
