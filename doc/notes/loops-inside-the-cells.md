# Loops that no port of the cells opens

The stability bench breaks the stage-1 loop between `amp1` and `out1`, and the stage-2 loop between the `mdac2` and bank sides of `out2`. Two kinds of loop close inside a cell, and no port opens them.

| loop | where it closes | figure |
|---|---|---|
| CMFB, both OTAs | sensing capacitors on the OTA outputs, behind `amp1` and behind `mdac2`'s `out2` | `cm_pm1_deg`, `cm_pm2_deg`, estimated |
| gain boosters | booster output to cascode gate, split into ports since the third attempt | `boost_pm_deg` |

For the CMFB we read the loop gain from admittances a side at the probe: the amplifier side's admittance with the CMFB acting, the network side's, and the amplifier node's own capacitance taken from the first at 3 GHz, where the CMFB has no gain left. At tt this gives 93.4 and 92.7 degrees. A scratch copy of the bench in which the loops were broken at `ctrl` inside renamed copies of the cells gave 91.3 and 90.9, so the estimate reads about 2 degrees high. The same scratch deck gave 84.1 to 87.5 degrees for the boosters in the amplify phase.

For the boosters we tried solving each cascode source node's equation from several port drives. Every drive reaches a cascode source only through the OTA's output and input, so the booster's return path cannot be told apart from the rest, and the solutions were meaningless. Rebuilding the OTAs from their parts would measure the schematic after the core is drawn, so the row stays open in `signoff/pending`.

Figures: the `stability` bench through `signoff sim` at tt, and the scratch deck with inner breaks at tt (not committed).

OTA2's unity-feedback loop first closed inside `mdac2` too, through its autozero switch from the OTA2 output to the gates. `mdac2` now brings the OTA2 outputs out as `amp2p/amp2n`, apart from the network side `out2p/out2n` on which the autozero switch lands, as `mdac1_core` does for stage 1, so the same probe opens both the amplify and the autozero loop (`pm2_uf_deg`, 88.0 degrees at tt on the schematic).

## Booster loops through split ports

The third attempt splits each booster's output from its cascode gate. `ota1` and `ota2` take the booster outputs (`bopp bopn bonp bonn`) and the cascode gates (`gpp gpn gnp gnn`) as ports, `mdac1_core` and `mdac2` bring them out, and the top level joins each pair. The drawn core carries them as eight more spines and labels (LVS match, DRC clean, the core's couplings unchanged at 0 and 0.37 fF). The `stability` bench puts a Tian probe in each of the 16 joins and drives the two boosters of a kind together, differentially and in common mode, with the other kind's loops closed.

At tt (`signoff sim signoff/foyfront.toml stability --corner tt` on the extracted core, the files of commit 1bb69c8) 14 of the 16 readings give a normal loop gain, 30 to 40 dB at low frequency and falling through 0 dB at 10 to 49 MHz:

| OTA and phase | p boosters, dm / cm (deg) | n boosters, dm / cm (deg) |
|---|---|---|
| OTA1, unity feedback while sampling | 74.4 / 70.4 | 78.4 / 77.9 |
| OTA1, amplify | 75.0 / 69.9 | 76.5 / 77.5 |
| OTA2, amplify | 87.2 / 87.3 | 84.5 / 81.1 |
| OTA2, unity feedback while idle | no crossing / 87.4 | 2.6 / 80.7 |

The two differential readings of OTA2 in its idle phase are not loop gains. There the return ratio reads -1 at every frequency from 100 kHz to 1 GHz, with the booster output and gate moving together by several hundred volts for a 1 V probe drive, so the probe sees a node pair that nothing holds. A single probe on one booster gives the same. The circuit itself is not near oscillation in that phase: a 2 uA, 2 ns current kick into a p and an n booster output of the idle OTA2, in a transient from the same operating point (a scratch copy of that run's deck at tt, not committed), decays in about 20 ns without ringing, exactly as the same kick into the amplifying OTA2 (87 degrees) does. So the row prints a failure while any reading lacks a clean crossing, and stays open in `signoff/pending`. Over the five corners of the sign-off run of commit a6e9988 the 14 loops that read give 67.6 (ff_hot) to 88.5 degrees, and the two idle readings stay degenerate at every corner. Why the idle configuration makes the Tian probe degenerate was not found.
