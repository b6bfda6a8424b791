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

The booster outputs (`bopp bopn bonp bonn`) and the cascode gates that they drive (`gpp gpn gnp gnn`) are ports of `ota1`, `ota2`, `mdac1_core` and `mdac2`, joined at the top level. The drawn core carries them as eight more spines and labels. The `stability` bench puts a Tian probe in each of the 16 joins and drives the two boosters of a kind together, differentially and in common mode, with the other kind's loops closed.

For a while two of the 16 readings, OTA2's differential booster loops in its unity-feedback idle, read a return ratio of -1 at every frequency, and the row was written up as out of reach. The fault was in the bench. The differential current-drive run set `@iap2[acmag]`, `@ian2[acmag]` and `@ian2[acphase]`, and the block after it cleared the other probes but not those three. An `alter` of an AC magnitude holds for every later analysis of the run, so each booster run that followed also pushed a differential current into the idle OTA2's outputs. The booster output and gate then moved together by hundreds of volts, and the probe read -1. Now every AC run starts from one block that turns every probe source off, and then drives only its own.

With that, all 16 loops cross 0 dB cleanly at every corner (`signoff sim signoff/foyfront.toml stability --corner C --samples 0` on the extracted core, commit f5d8487):

| corner | OTA1 p, dm / cm (deg) | OTA1 n, dm / cm (deg) | OTA2 p, dm / cm (deg) | OTA2 n, dm / cm (deg) | worst |
|---|---|---|---|---|---|
| tt | 74.2 / 69.6 | 78.4 / 77.3 | 87.2 / 87.3 | 84.4 / 81.1 | 69.6 |
| ss_cold | 76.1 / 73.1 | 78.6 / 77.7 | 88.1 / 88.4 | 84.7 / 81.6 | 73.1 |
| ss_hot | 75.9 / 71.3 | 79.3 / 78.7 | 87.9 / 87.8 | 85.6 / 83.0 | 71.3 |
| ff_cold | 72.1 / 67.4 | 77.6 / 75.8 | 86.2 / 86.6 | 83.2 / 78.8 | 67.4 |
| ff_hot | 72.4 / 67.3 | 77.9 / 76.5 | 85.7 / 85.9 | 83.9 / 80.3 | 67.3 |

Each figure is the worse of the sampling and amplify copies. The idle OTA2 reads 87.8 (p, dm) and 84.4 degrees (n, dm) at tt, as the amplifying OTA2 does.
