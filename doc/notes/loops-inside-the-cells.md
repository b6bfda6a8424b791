# Loops that no port of the cells opens

The stability bench breaks the stage-1 loop between `amp1` and `out1`, and the stage-2 loop between the `mdac2` and bank sides of `out2`. Two kinds of loop close inside a cell, and no port opens them.

| loop | where it closes | figure |
|---|---|---|
| CMFB, both OTAs | sensing capacitors on the OTA outputs, behind `amp1` and behind `mdac2`'s `out2` | `cm_pm1_deg`, `cm_pm2_deg`, estimated |
| gain boosters | cascode source to gate, inside each OTA | `boost_pm_deg`, printed as a failure |

For the CMFB we read the loop gain from admittances a side at the probe: the amplifier side's admittance with the CMFB acting, the network side's, and the amplifier node's own capacitance taken from the first at 3 GHz, where the CMFB has no gain left. At tt this gives 93.4 and 92.7 degrees. A scratch copy of the bench in which the loops were broken at `ctrl` inside renamed copies of the cells gave 91.3 and 90.9, so the estimate reads about 2 degrees high. The same scratch deck gave 84.1 to 87.5 degrees for the boosters in the amplify phase.

For the boosters we tried solving each cascode source node's equation from several port drives. Every drive reaches a cascode source only through the OTA's output and input, so the booster's return path cannot be told apart from the rest, and the solutions were meaningless. Rebuilding the OTAs from their parts would measure the schematic after the core is drawn, so the row stays open in `signoff/pending`.

Figures: the `stability` bench through `signoff sim` at tt, and the scratch deck with inner breaks at tt (not committed).

OTA2's unity-feedback loop first closed inside `mdac2` too, through its autozero switch from the OTA2 output to the gates. `mdac2` now brings the OTA2 outputs out as `amp2p/amp2n`, apart from the network side `out2p/out2n` on which the autozero switch lands, as `mdac1_core` does for stage 1, so the same probe opens both the amplify and the autozero loop (`pm2_uf_deg`, 88.0 degrees at tt on the schematic).
