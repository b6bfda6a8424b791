# Summing nodes coupled to the bank bottom plates in the first core layout

The first draft of the core layout, which was not committed, had no capacitance from `s1p` to `out1p` or `amp1p`, but 8.6 fF from `s1p` to the bottom plate `dp` of bank A and 8.7 fF from `s1n` to `fn` of bank B. While a bank amplifies in stage 1, its bottom plates sit on `out1` through closed switches, so such a capacitance adds to the feedback capacitor like a direct one, here on one bank only. The array routes every plate on met2 lines in the channels between unit rows, and the `s1p` line ran next to the bank-A `dp` line at minimum spacing for about 100 um.

With ground lines on both sides of every summing-node line (commits 44ddf7c and b59669d), 0.1 to 0.33 fF was left from each summing node to each bank bottom plate. Nearly all of it came from the met2 tracks of the other nets, which crossed under the `s1p` and `s1n` spines (met3) on the way to their own spines in the left bus.

Fix: the summing-node plates of the array tab into channels that hold only `s1p`, `s1n` and ground, and the two spines run on met4 over a met3 ground plate, with met4 ground lines between and beside them. Every track that passes under them on met2 now sees ground. What was left is 0.11 to 0.29 fF from a summing node to the two bottom plates of one bank on one side, and none from a summing node to `out1p` or `amp1p`.

The bottom-plate switches must stay to the right of the summing-node switches in a row. In a draft (not committed) that moved the bank switches to the left ends of the rows to shorten the stage-1 output wiring (see the note on that wiring), the bottom-plate stubs crossed under the `s1p` and `s1n` tracks, and a summing node saw 0.42 to 0.54 fF from each bottom plate and 1.6 fF from one of them. With the summing-node switches first in those rows, a summing node sees 0.07 to 0.32 fF from the two bottom plates of one bank on its own side, and still none from `out1p` or `amp1p`.

Figures: `signoff extract signoff/mdac1_core.toml mdac1_core` at each step, read from the capacitors of the extracted netlist, the last on commit 3e20b26.
