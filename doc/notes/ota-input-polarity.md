# Positive feedback through the autozero switches

The first whole-circuit run held OTA1 in reset with its outputs 0.44 V apart, and both stages then railed. The MDAC netlists tied the p-side summing node to the OTA's non-inverting input, while the bank and the autozero switch return to the p-side output, so every feedback path on that side was positive.

Fix: the p-side summing node (and the p-side gate node behind Cos in stage 2) drives the inverting input. Each OTA's `outp` rises with `inp`, so the feedback from `outp` must return to `inn`.

Figures: a 700 ns copy of the `ramp` deck with internal nodes saved, at tt, run while designing (not committed).
