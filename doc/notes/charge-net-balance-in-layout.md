# Unbalanced coupling on the charge nets of the core layout

Once the whole circuit ran on Magic's extraction of the core (commit f672826), the 3-step ramp at tt gave residue errors of +1.29, -1.30 and -1.42 mV (input-referred), against -0.08, 0.006 and +0.08 mV on the schematic, over the 0.9 mV of the specification. Simulating the extraction with subsets of its capacitors put the error on the coupling capacitors between signal nets. The charge nets (`s1p/n`, `s2p/n`, the Cs1 bottom plates `hap/han/hbp/hbn` and the bank top plates) did not see the same neighbours as their mirrors. The worst difference between a charge net's coupling to a net and its mirror's coupling to the mirror net (`pn_imbalance_ff` of the extracted-netlist reader) was 46.6 fF.

Most of it came from three places:

- The spines of the left bus lay side by side in name order, so `bkb_tp` ran beside `bka_tn` (47.1 fF, 0.5 fF on the mirror), `s2p` beside `vcm` (36.7 fF against 1.1 fF) and the four Cs1 plates beside each other.
- In a channel the tracks came in the order of their first stub, so `s2n` lay between `s2p` and `vinp` (13.4 fF), `hbn` beside `refp` (33.3 fF), and `s2n` sat next to the control tracks of the row above (`phi1eb` 1.4 fF, `selnb` 0.7 fF) while `s2p` did not.
- In the MIM array channel `hap` ran beside `bka_tp` (22.9 fF), and the array was common-centroid for each net but not mirrored between p and n.

Fix, in the order it was done, with `pn_imbalance_ff` after each step:

| step | commit | imbalance |
|---|---|---|
| layout of commit f672826 | | 46.6 fF |
| every charge spine and track between ground spines or tracks, each pair side by side with two ground tracks to the next pair; a net's track runs as far as its mirror's, from the mirror's spine | 0a0003e | 4.7 fF |
| the second row of the summing-node switches holds each switch where the first holds its mirror, the input switches read the same from either end with p and n swapped, and guard gaps part the groups whose edges would not be mirrored | 0fb9414 | 3.8 fF |
| the MIM array mirrored left to right with p and n swapped, still common-centroid per net | 0fb9414 | 2.6 fF |
| the stubs of the nearer track of a pair run on to the mirror's track, so both cross the same tracks | 0fb9414 | 0.98 fF |
| the charge tracks other than the summing nodes run past every stub of their channel half | c723516 | 0.86 fF |
| the input pair in ABBA groups on the left half and BAAB on the right, so each end has one finger of each side beside the dummies; no tap tie in a guard gap, guard gaps at the ends of the summing-node rows, 4 um wide | 1d7860d | 0.61 fF |
| the input switches in the same palindromic order, but starting from the n side | 79625b0 | 0.37 fF |

The last step was found by trial. It moved 0.24 fF of the ground coupling from `hbn` to `hbp`, and we have not traced where that coupling sits.

The 3-step ramp at tt (`signoff sim signoff/foyfront.toml ramp --corner tt --samples 0 --at nsteps=3`) on the extraction gave these residue errors, with -0.08, 0.006 and +0.08 mV on the schematic:

| layout | imbalance | -400 mV | 0 mV | +400 mV |
|---|---|---|---|---|
| commit f672826 | 46.6 fF | +1.29 mV | -1.30 mV | -1.42 mV |
| before the array was mirrored (not committed) | 3.8 fF | +0.026 mV | 0.001 mV | -0.185 mV |
| commit c723516 | 0.86 fF | -0.009 mV | -0.044 mV | -0.192 mV |
| commit 1d7860d | 0.61 fF | -0.013 mV | -0.044 mV | -0.193 mV |
| commit 79625b0 | 0.37 fF | -0.035 mV | -0.036 mV | -0.210 mV |

Below a few fF of imbalance the errors no longer follow it. The step at +400 mV stays about 0.27 mV below the schematic's, and we have not traced why. The capacitance that both sides share (below) lowers the feedback factors and is one candidate.

What is left of the imbalance is 0.37 fF more from `hbn` than from `hbp` to ground, crossings of the Cs1 and bank top-plate tabs over the bank bottom-plate tracks in the array channel (`hap` to `bka_fp` 1.33 fF against 1.02 fF, `bkb_tp` to `bka_fn` 1.33 fF against 1.03 fF), whose extents are not mirrored because they all run to the left bus, and 0.2 to 0.3 fF from segment edges across the guard gaps (`hbp` to `bkb_tp`). Running the bottom-plate tracks across the whole array, tried on a draft between commits c723516 and 1d7860d and not kept, took the imbalance from 0.73 to 0.60 fF but added 13 to 19 fF to each side of the stage-1 output.

The ground beside the charge nets costs capacitance. The wiring capacitance of the core went from 8.97 to 10.76 pF, a summing node's capacitance to ground from 266 to 293 fF, and that of `s2p/s2n` from 7 to 10 fF to 95 fF. Each side of the stage-1 output (`amp1`, `out1` and the two bottom plates of the bank in stage 1, to every net but that bank's top plate) went from 326 to 382 fF to 355 to 406 fF. The `s2` nodes now see only the gates of their own switches among the controls (1.83 fF on each side, against 1.86 and 4.59 fF before). The bounding box went from 312.0 x 369.0 um to 322.5 x 387.5 um.

Figures: `signoff extract signoff/mdac1_core.toml mdac1_core` and `python3 -m foyfront.extracted build/extracted/mdac1_core.spice --list 30` at each step, and the ramp above after `make extract`. The ramp figures of commit f672826 and of the schematic were taken before this work and not run again.
