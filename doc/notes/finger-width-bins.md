# Supply current of the extracted core 3% low

The first extracted core drew 496.4 uA at tt against 512.4 uA for its schematic, with the CMFB precharged and both at the same operating point otherwise. The layout had split the fold sources' 12 um units and the 10 um vbp diode into 6 um and 5 um fingers. SKY130's models are binned by width, so the mirror from the diode to the fold sources no longer copied the current that the schematic gives, although the total widths agreed within the 1% that LVS allows.

Fix: the fold sources, the vbp diode, the level replica's fold unit, the booster tails and the refn follower are drawn as single fingers of the schematic's unit width. The extracted core now draws 512.4 uA, as the schematic does. Devices whose current is set elsewhere (cascodes, switches, pairs) stay split into fingers.

Figures: an operating-point deck run through `signoff sim` on the extracted netlist and with `--schematic`, at tt, while designing (not committed).
