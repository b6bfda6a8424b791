# Crossed coupling between the banks

The balance row `charge_net_balance` compares a charge net's coupling to a net with its mirror's coupling to the mirror net. A layout can pass it and still couple p to n. On the core of commit f5d8487, `bka_tp` saw 1.445 fF of `bkb_dn` and 0.518 fF of `bkb_dp`, while `bka_tn` saw 1.218 fF of `bkb_dp`. Each coupling had a partner of about the same size on the mirror, so the balance row read 0.37 fF, but taken differentially, (pp - pn - np + nn)/2, bank A's top plates saw -0.84 fF of bank B's d plates. When the idle bank is reset, its plates jump from the stage-2 levels to vcm while the other bank collects the residue, so a fraction of the previous conversion stays in the next one.

The new row `differential_coupling` (`differential_coupling_ff` of `python3 -m foyfront.extracted`) takes that figure for every charge pair against every other p and n pair of the core, less the pairs that the reader lists with a reason (a pair's own capacitor plates and the nets that a switch joins to it). At commit f5d8487 it read 2.50 fF.

Three things in the layout made it, all from the way we had balanced p against n:

- The second row of each pair of switch rows holds each switch where the first holds its mirror. So wherever two groups meet in the first row (bank A's `a_tn` switch beside bank B's `b_tp` switch), the second row has `a_tp` beside `b_tn`. Both bank boundaries of the summing row were of this kind (-2.41 fF between the top plates), and so were the boundaries of bank B's summing switches with bank A's bottom plates and of bank B's bottom plates with bank A's top plates.
- The input switches read the same from either end with p and n swapped, so `hbp` met `hap` at one end and `hbn` met `han` at the other (+2.50 fF between the two Cs1 halves).
- In the MIM array, units of different banks and Cs1 halves stood side by side 1.5 um apart, about 1 fF for each pair of neighbours (`hap` and `bka_fp` +1.01 fF).

We fixed it as follows, with the worst of each row after each step. The intermediate steps are drafts before commit 58f8364.

| step | differential | balance |
|---|---|---|
| commit f5d8487 | 2.50 fF | 0.37 fF |
| guard gaps between the groups of the summing row and between the switches of the two Cs1 halves | 1.01 fF | 0.42 fF |
| the array as a differential common centroid, with a ground strip between every two columns and the Cs1 units routed to the outer channels (the note on the array's centroid) | 0.45 fF | 1.09 fF |
| three ground tracks between two pairs whose coupling counts, a guard gap after the autozero switches | 0.46 fF | 1.33 fF |
| the groups of the summing row meet only their own bank, vcm or a guard gap, and the two edges between the banks' top plates come in opposite kinds; the vcm switches of the b halves turn vcm outwards | 0.08 fF | 1.32 fF |
| every line of the array runs across the whole array and from its mirror's spine, the middle channel reads the same from the top with p and n swapped, every charge spine is as long as its mirror's, and a third ground spine parts `hbn` from the summing-node plate (commit 58f8364) | 0.10 fF | 0.32 fF |
| each bank's top plates meet their own d plates once, across a guard gap, alike in both banks (commit 0d70dfb) | 0.10 fF | 0.33 fF |

The balance row rose in the middle steps because the new array is symmetric through its centre while the lines to the left bus are not. The lines of a pair had different lengths, and the dummies of the top row reached their ground line across the whole upper channel. Both were found by turning the array's layers through its centre and comparing them with themselves.

The row does not judge a bank's top plates against its own bottom plates, but a crossed coupling there moves the bank's ratio. At commit 58f8364 bank A's top plates met its d plates at one edge of the summing row (and crossed in the mirrored row), so bank A's d units read 0.81 fF less than its f units, differentially, and bank B's none. The gradient record's run without a gradient showed it as a DAC2 step of -23 uV in bank A against -178 uV in bank B. At commit 0d70dfb both banks meet their d plates once across a guard gap, and the four differential couplings of the banks' top plates to their own f and d plates lie within 0.18 fF of each other (43.29 and 43.13 fF for bank A, 43.25 and 43.11 fF for bank B, the capacitor that Magic adds across each unit included).

Two effects were small per place but large in sum. Two tracks of different pairs three pitches apart, with two ground tracks between them, still coupled about 0.2 fF over 190 um. A 4 um guard gap does not part two switches whose source and drain stubs run up beside each other for 15 um, so the boundaries must also cancel in kind.

What is left of the differential row is the crossing of tabs over the lines of the other bank in the middle channel of the array (about 0.08 fF for each bank against the other's plates) and the autozero middle node against bank A's top plates (-0.078 fF). What is left of the balance row is `s1p` against `s1n` to ground (324.37 and 324.04 fF) and `bkb_tp` against `bkb_tn` to vcm (11.67 and 11.93 fF), where bank B's last switch of the summing row faces the input switches across a guard gap in one row of the pair and the end of the row in the other.

The ground near the charge nets and the strips in the array cost capacitance. The wiring of the core went from 10.78 to 11.72 pF, a summing node to ground from 293 to 324 fF, a Cs1 plate to ground from 213 to 316 fF, and one side of the stage-1 output from 355 to 406 fF to 383 to 430 fF.

On the extracted core of commit 0d70dfb the 64-step ramp at tt gave a worst residue error of 0.392 mV and no code error (0.462 mV at commit a6e9988), and the stage-1 margin of the core alone read 79.1 to 83.1 degrees over the five corners, as before.

Figures: `signoff extract signoff/mdac1_core.toml mdac1_core` and `python3 -m foyfront.extracted build/extracted/mdac1_core.spice --list 20` at each step, `signoff sim signoff/foyfront.toml ramp --corner tt --samples 0` after `make extract`, and `signoff run signoff/mdac1_core.toml`, which ended SIGNOFF PASS.
