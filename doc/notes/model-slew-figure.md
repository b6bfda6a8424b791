# Slew rate read from the DAC feedthrough

The model bench first took each stage's slew rate as the steepest slope of its output on a step past the output range, and read 564 V/us for stage 1 and 5100 V/us for stage 2 at tt. Neither was slewing. When the DAC levels switch, the step reaches the stage-1 output through the bank before OTA1 acts and drives it 0.3 V the wrong way within 0.5 ns, and when a bank unfolds, its f half shares charge with the stage-2 output, which jumps by a third of its swing at once. The steady ramp that follows runs at about 75 and 90 V/us.

Fix: the rate is the steepest slope over 1 ns while the output lies between 40% and 80% of where it ends, which leaves out the feedthrough at the start and the bend into the rail at the end. At tt this gives 74.5 and 92.7 V/us, so slewing lasts about 2 ns on a 0.58 V residue, where the first figures would have left settling linear.

Figures: the stage bench of the model at tt through `signoff sim signoff/foyfront.toml model` while the bench was written (before commit eee5264), read again from its raw file.
