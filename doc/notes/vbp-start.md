# Fold sources late at power-up

After power-up the OTAs' fold-source gate line `vbp` (2.7 pF in OTA2, 3.5 pF in OTA1) was pulled down by a 10 uA diode leg and took 150 to 350 ns, while the tail turned on at once from `ibias`. The tail emptied the fold nodes and the boosters railed until `vbp` arrived, past the end of the 200 ns reset at ss_cold.

Fix: a replica-sensed pull-down on `vbp` in each OTA, which conducts only while `vbp` is more than a few tens of mV above its level and costs 2.4 uA. Both OTAs are now up 80 to 140 ns after the supply ramp at every corner, inside the reset.

Figures: scratch power-up decks of both OTAs with the bias block at the five corners (not committed), and a copy of the `ramp` deck at tt and ss_cold.
