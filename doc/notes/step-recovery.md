# Stage-1 recovery after a large input step

At tick 0 the input gates close and the Cs1 bottom plates leave the DAC levels of the conversion before for the new input. The summing node is still in unity feedback through the autozero tee, so whatever charge that jump puts on it has to be taken back before phi1e falls at tick 6.5, or Cs1 keeps it. A ramp moves the plates by a few mV a step and never shows this. The `steps` bench does: its pattern takes every D1 transition with full-scale steps in both directions on both banks, and follows each over-range conversion (+-0.9 V) with an in-range one.

## What the steps bench showed

On the landed circuit (commit b4fc08d, `signoff sim signoff/foyfront.toml steps --corner C --samples 0`):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `step_error_mv` | 0.468 | 5.170 | 0.608 | 0.380 | 0.474 |
| `step_code_errors` | 0 | 8 | 0 | 0 | 0 |

At ss_cold every in-range conversion after a D1 change between -1 and +1 (a step of 1.1 V or more, the over-range ones included) came out 3.7 to 5.2 mV short, always as a residue too small. Steps of 0.68 V or less stayed within 0.32 mV. At tt the worst conversion (0.468 mV) was close to the ramp's worst (0.462 mV).

## Cause

We saved the summing nodes, the OTA1 outputs, the fold nodes and the booster outputs in a four-conversion copy of the bench (0.55, -0.55, 0.57, 0.10 V) at ss_cold. In the 0.57 V conversion after -0.55 V the a half of Cs1 moves from `refn` to 1.185 V and the b half from `vcm`, 0.585 and 0.285 V on the p side and the mirror image on the n side. The summing node jumps by 245 mV a side within 2 ns. OTA1 has to take back about 1.2 pC a side through the tee.

At ss_cold the bias gives the input pair 130 uA of tail and the fold sources 165 uA, against the 220 and 264 uA of the design, so fully steered OTA1 delivers only about 65 uA a side (read from the cascode currents). The summing node comes down at about 105 mV a tick, differential, until tick 4, and the last 2.5 ticks hold only about four time constants of 3 to 4 ns:

| tick | 0.25 | 1 | 2 | 3 | 4 | 5 | 6 | 6.5 |
|---|---|---|---|---|---|---|---|---|
| s1p - s1n (mV) | 487 | 413 | 304 | 200 | 103 | 32.3 | 6.18 | 2.13 |

So the summing node is still 2.1 mV off, and falling 0.6 mV every 0.1 tick, when phi1e falls. The conversion's error is -5.17 mV.

The boosters move too. When the pair steers, the fold node `fp` drops by 100 mV, and the 10 uA p boosters take until tick 4 to bring it back, and the cascode gates are still drifting by about 1 mV every 0.1 tick at tick 6.5. They are not what limits the recovery, though. With four times the p-booster tail (40 uA, schematic and extracted netlist edited in a copy) `fp` was back by tick 2, the slope of the summing node did not change, and the error of the same conversion grew to -7.56 mV.

## Fix

The reset of the bank takes the kick. Bank Y is reset from tick 8 and becomes bank X at tick 15.5. Its reset now runs on through tick 3 of the next conversion, so from tick 0 to 3 the bank's reset and stage-1 switches hold the summing node and `out1` on `vcm` while Cs1 charges to the new input. The charge comes from `vcm`, and it is differential, so the `vcm` pin sees little of it. When the reset lets go at tick 3, OTA1 has only its offset and the switches' charge to settle, with 3.5 ticks left. Nothing but the sequencer changes: no device, port, driver or layout.

The same four-conversion run with the fix, same conversion:

| tick | 0.2 | 0.5 | 1 | 2 | 2.9 | 3.1 | 4 | 6.5 |
|---|---|---|---|---|---|---|---|---|
| s1p - s1n (mV) | 385 | 213 | 68.3 | 4.09 | 0.055 | -0.287 | -0.228 | 0.004 |

The clamp's own time constant (two `tg_m` in series on the top plate, the tee and the bottom-plate switches beside it) lets the node peak at 385 mV, but it is back within 0.1 mV by tick 2.9. The conversion's error drops from -5.17 to -0.06 mV.

The old rule was that no bank reset overlaps a connection of that bank. That rule guards a bank that holds a residue, and the clamp overlaps only the stage-1 connection of a bank that has just been reset, before it takes any charge. The logic bench now checks that a bank reset never overlaps its stage-2 connection, never rises on a bank connected to stage 1, overlaps the stage-1 connection only while phi1e is high and phi2 low, and falls at least three ticks before phi1e. The planted bank-reset fault is caught as before, and the planted fault `sampling_clamp_dropped` ends the reset at tick 15 as the landed circuit did.

A summing-node switch of its own to `vcm` would do the same job, but it needs a new phase through the sequencer, drivers, ports and layout, and it adds junctions to the summing node, which the bank switches already are.

## After the fix

`signoff sim signoff/foyfront.toml steps --corner C --samples 0` on the fixed sequencer:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `step_error_mv` | 0.394 | 0.346 | 0.423 | 0.418 | 0.755 |
| `step_code_errors` | 0 | 0 | 0 | 0 | 0 |

Every D1 transition now lands within the ramp's own error. The worst conversions follow an over-range one, and at ff_hot the fix made them look worse: before it, the kick left about +0.25 mV on the conversion at -550 mV after +900 mV, which hid part of what the over-range conversion leaves behind. Two things carry over from an over-range conversion.

- OTA1 is driven past its range. A residue of 1.2 V needs 0.6 V a side, and on the low side the n cascode leaves saturation, its fold node `xn` climbs to 0.7 V (0.39 V normally) and its booster output to 1.34 V (0.98 V). In the next conversion they are back by tick 3, under the clamp, but the summing node is still 0.125 mV off at phi1e at ff_hot, against 0.02 mV in other conversions.
- The coupling between the two banks' plates (design review D3) leaves a share of the previous residue on the bank, and an over-range residue is the largest there is. With every bank-to-bank capacitor taken out of a copy of the extracted netlist, the conversion at -550 mV after +900 mV moved from -0.78 to -0.50 mV at ff_hot.

On the core's schematic (`--schematic`) the whole pattern stays within 0.048 mV at tt.

The clamp also pulls OTA1's output common mode to `vcm` for three ticks. At tt and ff_hot the common mode in sampling stays within about 20 mV of `vcm` anyway, but at ss_cold it sits near 0.97 V, and with Cs1 on the outputs the common-mode loop brings it back with a time constant of roughly 40 ns, so it is still 35 mV low at phi1e and 15 mV low when amplification starts.

The ramp moved as well, because every ramp conversion has a kick of its own (the b half of Cs1 always goes from `vcm` to the input). Its worst error went down at four corners and up at ss_cold:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ramp `error_mv` before | 0.462 | 0.344 | 0.580 | 0.386 | 0.371 |
| ramp `error_mv` after | 0.372 | 0.434 | 0.510 | 0.331 | 0.342 |

On a 16-step ramp at ss_cold the summing node at phi1e is the same with the old and the new sequencer to within 0.025 mV, and the whole change (-0.16 to +0.04 mV a step) is in the stage-1 residue at `out1`. The booster outputs and the output common mode start the amplify phase 3 to 15 mV apart, and the amplify phase settles for only about six time constants at ss_cold (design review D6), so the residue keeps a trace of how sampling went. Releasing the reset at tick 2, 3 or 4 gives 0.334, 0.334 and 0.339 mV on that ramp, so the common-mode pull accounts for at most a few hundredths of a mV. On the core's schematic the same comparison gives 0.102 mV before and 0.104 mV after.

## Runs

- Before: `signoff sim signoff/foyfront.toml steps --corner C --samples 0` at the five corners on commit b4fc08d.
- Cause: copies of the steps deck with the internal nodes saved and a four-conversion pattern (0.55, -0.55, 0.57, 0.10 V) at ss_cold on commit b4fc08d, once with the p-booster tails at 40 uA in the schematic and the extracted netlist.
- Fix and over-range: the same copies with the reset extended, a six-conversion pattern (0.55, 0.90, -0.55, -0.55, 0.55, -0.55 V) at tt and ff_hot, once with the bank-to-bank capacitors removed, and 16-step ramps at ss_cold with the old sequencer, the new one and the reset released at tick 2 and 4, on the extracted core and (old and new) on the schematic.
- After: the `steps` bench and the 64-step `ramp` at the five corners, and `power`, `stability`, `noise` and `model` at tt, on the commit that extends the reset. The ramp figures before are those of the sign-off run of commit a6e9988, whose circuits and sequencer are those of b4fc08d.

## With the redrawn banks and the OTA1 bias of 15 uA

Two later changes moved these figures: the layout that balances the banks' plates across p and n (design review D3), and OTA1's bias raised from 10 to 15 uA (the note on the residue margin and OTA1's bias). The clean-clone CI run of commit facd361 gave the `steps` bench with the clamp, and its planted fault `sampling_clamp_dropped` reran the same bench without it:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `step_error_mv`, with the clamp | 0.213 | 0.288 | 0.312 | 0.138 | 0.447 |
| `step_error_mv`, without it | 0.274 | 0.182 | 0.383 | 0.097 | 0.384 |

With 1.5 times the current, OTA1 takes back the kick itself in time, and the steps bench no longer fails without the clamp. So the planted fault is now caught by the logic bench, which requires the reset of the bank that has joined stage 1 to be on when phi1 rises. The clamp still lowers the worst error at tt and ss_hot, but raises it at ss_cold, ff_cold and ff_hot. Its worst over the corners is 0.447 mV, against 0.384 mV without it. Whether the clamp should stay at this bias needs the ramp at every corner without it as well, which was not run.
