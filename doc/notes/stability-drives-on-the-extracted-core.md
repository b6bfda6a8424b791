# Stability bench drives on the extracted core

On the first run of the stability bench with the extracted stage-1 core, the stage-1 amplify-phase margin read 10.7 degrees at tt and 11 MHz, the stage-2 loop had no 0 dB crossing and OTA2's unity-feedback margin read 446 degrees, while `core_loop` gave 81 degrees on the same netlist. The operating point was sound (fold nodes at 1.54 V, boosters in regulation).

The cause was the bench. It ran the differential voltage drives and the 1 A common-mode current drives in one AC analysis and relied on the circuit's symmetry to keep them apart. The extracted core is not exactly symmetric, so a little of the common-mode drive turned differential, and at 1 A it swamped the 1 V differential figures (the stage-1 voltage loop gain read 3.4 dB at 100 kHz).

Each kind of drive now has an AC analysis of its own: differential voltage, common-mode current, differential current. At tt the extracted core then gives 81.0 degrees for stage 1 (crossover 26 MHz), 80.9 in unity feedback, 86.4 for stage 2 and 87.1 for OTA2 in unity feedback, and the schematic's figures do not move.

Figures: the `stability` bench through `signoff sim` at tt, on the extracted core and with `--schematic`, and `core_loop` through `signoff sim signoff/mdac1_core.toml`.
