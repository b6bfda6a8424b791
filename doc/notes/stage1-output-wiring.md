# Wiring capacitance on the stage-1 output

The first core layout put 408 to 481 fF from each side of the stage-1 output to other nets, plus 36 to 40 fF across the two sides, where the estimated wire loads of the schematic gave 70 fF. Here one side is `amp1`, `out1` and the two bottom plates of the bank in stage 1, and the figure leaves out the met4-to-met3 capacitor that Magic adds across each MIM unit. With the 22 um units and the larger OTA1 of the noise fix, the same layout gave 441 to 516 fF and 49 to 52 fF across. That load sits on the output of the stage-1 loop and lowers its crossover.

Most of it came from long met2 tracks at the minimum pitch. `out1` and `amp1` had their spines on the right edge while the bank switches, the cascodes and the CMFB switches sat at the left ends of their rows, so the output tracks ran 125 to 232 um. The bottom plates ran to the left edge, and their spines and tracks lay next to each other, so a bottom plate of bank A sat beside one of bank B for most of its length (55 fF between two of them).

Fix, in three steps:

1. `out1` moved to the left bus beside the bottom plates, and the bank switches to the left ends of the switch rows. `amp1` got a right bus of its own that clears only the rows it serves, and the cascodes, the CMFB switches and the CMFB capacitors moved to the right ends of their rows, with the n cascodes in the row of the output switches. The output spines are drawn at 1.5 um pitch, and every output track is followed by an empty track.
2. The summing-node switches stay at the left of the bottom-plate switches in their rows (see the note on summing nodes coupled to the bank bottom plates).
3. The output tracks come in a fixed order, `a_fp a_dp out1p amp1p b_dp b_fp` and the same on the n side, so `out1` and `amp1` lie between the two banks' plates, with an extra empty track between the two sides.

Each side now carries 303 to 356 fF to other nets and 24 to 26 fF across the sides, and a summing node sees at most 0.32 fF from its own side. Two more attempts were not kept. Three empty tracks between the bottom-plate tracks of the array saved about 1 fF a side. Spines of the outputs inside the summing-node spines saved 8 to 12 fF but raised the coupling from `s1p` to its own side to 0.65 fF.

Much of what is left lies in the plates and devices themselves and in the bottom-plate tracks of the array, which run from the left bus to units spread over the common-centroid array (up to 210 um). On the p side of bank A, 111 fF goes to ground (78 fF of it on the two bottom-plate nets), 27 fF from `amp1p` to the cascodes' source `fp`, 25 fF to the middle of the autozero switch and 38 fF to the bottom plates of bank B.

Figures: `signoff extract signoff/mdac1_core.toml mdac1_core` on commits b4b0f86 (first layout), 45faf02 (current schematic) and 3e20b26 (fixed), and on drafts for the attempts not kept, summed over the capacitors of the extracted netlist.
