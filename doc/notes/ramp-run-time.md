# Ramp run time

The plan gives the 64-step ramp at most 16 CPU-minutes at tt with the extracted stage-1 core. Before the changes below it took 21 to 23 CPU-minutes on the schematic alone, so we aimed at 11 minutes on the schematic. A 3-step ramp (`make typ RAMP=3`, about 1 us of the whole circuit) was the quick measure, with its residue errors compared step by step.

## Where the time went

A 3-step run of commit 3334101 had 8,900 time points, 1,240 of them rejected, and 28,400 Newton iterations. Three quarters of the CPU time went into loading the 681 MOS devices, so the device count was the first lever. The other was the time points that the clock forces. Each edge of a pulse source is two breakpoints, and after a breakpoint ngspice starts again from a tenth of the gap between them, so every 0.2 ns clock edge costs about ten time points whether or not anything switches. Half-ticks where nothing happens took 15 points each against 7 without the clock.

## Changes kept

The sub-ADCs' SR latches, digit buffers and DAC decode moved into the sequencer's RTL (`rtl/subadc_logic.sv`). A sub-ADC is now its two comparators and their four output buffers, 34 devices instead of 98. The DAC selects leave the sequencer through bridges and each goes through a transistor driver, as every other switch control does. The `subadc` bench now reads the comparator buffers: its thresholds did not move (0.17 mV of error at tt), and its decision time, now without the latch, is 0.20 to 0.34 ns over the corners.

Every switch control now leaves the sequencer in both polarities, and each polarity is one inverter on the other polarity, 86 devices in place of the 17 chains of 10 and the select drivers' 48. The largest inverter input is 36 um of gate, about 60 fF, which the sequencer's output buffers must drive. The autozero drivers are sized for the balance of the tee switch (see the note on the autozero drivers).

| change | 3-step CPU time, against the old design in the same batch | errors at -400, 0, +400 mV |
|---|---|---|
| commit 3334101 | 2 min 24 s | -0.0742, 0.0073, 0.0864 |
| sub-ADC logic in RTL, two-inverter drivers | 1 min 48 s (-25%) | -0.1063, 0.0074, 0.1165 |
| one inverter a polarity | 20% less again | 0.0268, 0.0074, -0.0175 |
| autozero pfet driver 8/16 | same devices | -0.0204, 0.0074, 0.0309 |

The machine was shared with other jobs, and the same deck varied by up to 20% in CPU time from one batch to the next, so each change was timed beside a run of the deck before it.

## Simulator settings

Any XSPICE device makes ngspice cut `trtol` from 7 to 1 for the whole circuit, and `set xtrtol=N` in the control section raises it again. With `xtrtol=3` the 3-step run took 15% less CPU time and its errors moved by at most 0.8 uV, and the 64-step run took 13% less with errors moved by up to 2.7 uV (0.7 uV on average). `xtrtol=7` took 31% less on 3 steps, but the errors moved by 16 uV. For scale, `reltol=1e-4` moved the 3-step errors of the old design by at most 0.4 uV from the default. The deck keeps the default, because the budget is met without it.

## Tried and dropped

- A digital clock (`d_osc`) fed straight into `d_cosim` took 17% less CPU time, but when ngspice rejects a time step after a clock event, the Icarus shim reports a time reversal (32 in a 3-step run). The error voids the run, and the digital side cannot step back.
- Clock edges of 1 fs stopped the run at the first edge with a time step too small, because of the same tenth-of-the-gap rule.
- Bridge edges of 0.3 ns in place of 0.1 ns saved nothing and moved the errors by 18 uV through the autozero drivers.
- A `d_cosim` vector wider than 32 bits stops ngspice at time zero, so the container has three output vectors.

## 64 steps

`make typ RAMP=64` at tt on the schematic took 9 min 13 s of CPU time (user and sys). The deck of commit 3334101 took 19 min 34 s in the same hour. The worst residue error is 0.078 mV at tt, at step 63 (+591 mV), against 0.094 mV on commit 3334101 (at +253 mV). No step is more than 1 LSB off, the banks alternate and every coarse sum is right.

At the other corners the 64-step ramp took 10.7 to 11.2 CPU-minutes (commit 3334101: 19.7 to 21.0). The worst errors, in mV:

| corner | commit 3334101 | now |
|---|---|---|
| tt | 0.094 | 0.078 |
| ss_cold | 0.175 | 0.198 |
| ss_hot | 0.171 | 0.191 |
| ff_cold | 0.178 | 0.141 |
| ff_hot | not run | 0.097 |

The worst steps now sit at the ends of the ramp, at +-591 mV, except at ff_hot (+384 mV).

This leaves about 7 CPU-minutes at tt for the extracted core within the 16-minute budget.

Figures: `make typ RAMP=3` and copies of its deck run while designing, `make typ RAMP=64` at tt, the 64-step `ramp` at the other corners through `signoff sim`, and copies of the deck of commit 3334101 at the same corners.

## With the extracted core

Magic extracts each finger as a transistor, 965 of them against 221 devices in the core's schematic, and a 3-step ramp on that netlist took 6.2 CPU-minutes against 2.8 on the schematic (first layout, before the sub-ADC logic moved into the sequencer). `make extract` therefore joins parallel fingers (same model, gate, body, width, length and source-drain pair) into one device with `m` and `mult` equal to their count, which leaves 204 transistors and every capacitor. On the first layout the 3-step ramp then took 3.2 CPU-minutes, and its residues matched those of Magic's own netlist to 0.4 uV.

`make typ RAMP=64` in a clean clone of commit 24e5e88, with the balanced core layout extracted, took 13.1 CPU-minutes (user and sys) including the layout, the extraction and the Python installs, on a machine shared with other runs. Its worst residue error is 0.468 mV at step 63, and no step is more than 1 LSB off.
