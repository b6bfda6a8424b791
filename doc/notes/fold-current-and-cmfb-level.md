# Fold current below the tail, and a CMFB level off by 40 mV

The first OTAs ran their fold sources at 180 uA against a 240 uA tail. A fully steered input pair could then empty a fold node, rail its booster and turn the cascode off, and the stage lost its output common mode. The fold sources now carry 1.2 times the tail in both OTAs.

The CMFB level was first taken from the bias diode. Because the sink carries only a difference current at drain voltages unlike the diode's, the balancing control voltage differed by 25 to 40 mV, and the output common mode sat that far below `vcm`. A scaled replica of one amplifier half, built from the same unit devices at the same drain voltages, now makes the level, and the static error is under 1.2 mV at every corner.

Figures: scratch DC decks of each OTA with the bias block at the five corners (not committed).
