# Cs1 bottom plates floating through reset

In the first whole-circuit runs that started from a power-up, OTA1 spent the whole first sampling phase slewing: the Cs1 bottom plates had floated at 0 V through the 200 ns reset, because neither the input gates nor the DAC switches were closed, and the input gates then dragged 2.7 pC onto the summing node at the first tick 0.

Fix: the sequencer holds phi2 high during reset, so the bottom plates sit on the DAC levels (half b on `vcm`, half a on the level of whatever digit the latch holds). phi1 stays low, so phi1 and phi2 never overlap, and phi2 falls at the tick 15 that follows the reset release, a whole tick before the first phi1.

Figures: an 800 ns copy of the `ramp` deck with internal nodes saved, at tt, run while designing (not committed).
