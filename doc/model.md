# Real-number model

The model in `model/` describes the front end in SystemVerilog with real-valued analog nets, one block a file, and runs in Icarus. Its sequencer and sub-ADC logic are the chip's own RTL (`rtl/sequencer.sv` and `rtl/subadc_logic.sv`, instances `seq`, `stage1_logic` and `stage2_logic` of the top `foyfront_model`), so a logic bench sees the same controls as the transistors do. The comparators and both MDACs are written as the equations of the design. Every parameter defaults to its ideal value, so without a parameter file the model is an ideal converter. The `model` bench measures the parameters on the cells at each corner and runs the model with them.

## Ports

| port | direction | function |
|---|---|---|
| `clk`, `rst_n` | input logic | 160 MHz clock and asynchronous reset, as on the chip |
| `vinp`, `vinn` | input real | analog input, V |
| `refp`, `refn`, `vcm` | input real | references, V |
| `resp`, `resn` | output real | residue times four around `vcm`, valid at the fall of `be_sample` |
| `be_sample` | output logic | back-end sampling phase |
| `d1`, `d2` | output logic [1:0] | stage digits, 00 = -1, 01 = 0, 11 = +1 |
| `coarse` | output logic [2:0] | 2 D1 + D2 + 3 |

`resp` and `resn` take their settled value when a bank starts to unfold, and the value settled to the instant of the back end's sample at the fall of `be_sample`, in the same time step. A reader at that fall therefore sees the present conversion either way. The model's own back end reads them a picosecond after the fall.

## Blocks

**Stage 1** (`mdac1_model.sv`). At the fall of `phi1e` the summing node is released and the input Vs = Vinp - Vinn is taken. When the DAC1 selects rise with `phi2`, the bank X that sits across OTA1 (A or B, from `a1b` and `b1b`) gets the target

    T1 = g1 [2 (1 + eps_in,X) Vs - (1 + eps_dac,X) D1 Vref] + q0 + q1 Vs + o1,X
         + mu_res,X R1' + mu_dac1,X D1' Vref + mu_dac2,X D2' Vref,    g1 = (1 + 1/A1) / (1 + 1/(beta1 A1))

where the primed terms belong to the conversion before: its stage-1 residue, its DAC1 level, and the DAC2 level that stage 2 applies while stage 1 samples. The factor g1 is that of a bank that holds charge, so the gain error passed on is (Cs1 + Cp)/(Cb A1). The bank holds R1 = settle(T1) when its top plate leaves the summing node (`a1t` or `b1t` falls), with settle() a single pole of time constant tau1 and a slew limit SR1, from zero over the time since `phi2` rose (`model/settling.svh`). A bank's residue is cleared when its reset (`ar`, `br`) rises.

**Stage 2** (`mdac2_model.sv`). When bank X unfolds (`a2` or `b2`), its f half closes across OTA2 and its d half takes the DAC2 level:

    T2 = g2 [(2 + rho_X) (1 + eta_X) R1 - (1 + rho_X) D2 Vref] + o2,X + lambda_in,X Vb + lambda_dac1,X D1 Vref,
         g2 = 1 / (1 + 1/(beta2 A2))

with rho_X = Cd/Cf - 1 of the bank, eta_X the share of the bank's charge lost on the way, Vb the Cs1 bottom plates (tracking the next sample's input while stage 2 amplifies) and D1 Vref the level they held when the bank left stage 1. The output at the fall of `be_sample` is settle(T2) with tau2 and SR2 over the time since the bank arrived.

**Comparators** (`subadc_model.sv`). Each sub-ADC decides on the rise of its `lat` against +Vref/4 and -Vref/4 plus an offset of each comparator, and holds its outputs low while `lat` is low, as the buffered StrongARMs do.

**Back end** (`back_end.sv`). The bench's ideal 8-bit back end takes `resp - resn` at the fall of `be_sample` and makes the code B + 128 (2 D1 + D2 + 3), with B = floor((residue/Vref + 1) 128) clipped to 0..255, as `output_code` in `python/foyfront/ramp.py`.

**Noise and mismatch** are drawn only with `+noise` and `+mismatch`, from `$dist_normal` with the seed of `+seed` (default 1). Noise adds a draw of the sampling term to Vs, twice the stage-1 amplify term to T1 and four times the two stage-2 terms (root sum of squares) to T2, each input-referred as the `noise` bench gives them. Mismatch draws every unit capacitor of Cs1 and of both banks as 1 + sigma_u N(0, 1), so each bank's eps_in, eps_dac and rho move with its own units, and each comparator's offset moves by a draw of the comparator sigma.

## Parameters

The bench writes the parameters into its run folder as `model_params.json` (with the block figures behind them) and as `model_params.txt`, one `name value` a line, which the model reads with `+params=FILE`. The model prints every name that it reads, and the bench fails on a name in the file that the model never read. Values below are from the run at tt and the span over the five corners.

| name | meaning | from | tt | five corners |
|---|---|---|---|---|
| `s1_gain`, `s2_gain` | OTA gain from its own input at 100 kHz | `loops` | 5307, 7068 | 3725 to 9009 |
| `s1_beta`, `s2_beta` | feedback factor in the amplify phase | `loops` | 0.270, 0.290 | 0.257 to 0.317 |
| `s1_tau_ns`, `s2_tau_ns` | 1/(2 pi f) at the loop's unity crossing | `loops` | 4.99, 4.10 | 3.28 to 6.63 |
| `s1_slew_v_per_us`, `s2_slew_v_per_us` | differential slew rate on a step past the output range | `stages` | 74.6, 94.5 | 46 to 147 |
| `s1_injection_offset_mv`, `s1_injection_gain` | charge of the autozero switch on the residue, offset and share of Vs | `stages` | 0.038, 2.2e-5 | -0.08 to 0.09, -1.8e-3 to 1.1e-3 |
| `s1_ratio_in_X`, `s1_ratio_dac_X` | eps_in and eps_dac of bank X | `stages` | -4.5e-4, -9.1e-5 (A) | -9e-4 to 3.8e-3 |
| `s1_offset_X_mv` | offset o1 of bank X | `stages` | -0.018 (A) | -0.05 to 0.12 |
| `s1_memory_residue_X`, `_dac1_X`, `_dac2_X` | terms of the conversion before | `stages` | 8e-5, 4.6e-4, -4.4e-4 (A) | -1e-3 to 5e-4 |
| `s2_ratio_X`, `s2_transfer_X` | rho and eta of bank X | `stages` | 1.5e-4, 2.4e-4 (A) | 2e-5 to 4.8e-4 |
| `s2_offset_X_mv` | offset o2 of bank X | `stages` | -0.013 (A) | -0.017 to 0.006 |
| `s2_coupling_input_X`, `_dac1_X` | lambda_in and lambda_dac1 of bank X | `stages` | -2.4e-4, 1.1e-4 (A) | -2.6e-4 to 1.5e-4 |
| `s1_sample_noise_uv`, `s1_amplify_noise_uv`, `s2_storage_noise_uv`, `s2_amplify_noise_uv` | input-referred noise terms at the corner's temperature | `noise` | 83, 94, 65, 82 | total 142 to 201 uV rms |
| `sub1_high_offset_mv` and the like | systematic threshold offset of each comparator | `subadc` | -0.17 (high), +0.17 (low) | up to 2.67 in size (ff_cold) |
| `comparator_sigma_mv` | comparator and ladder offset sigma | `comparators` | 8.0 | 8.0 to 8.2 |
| `cap_unit_sigma` | relative sigma of one 22 um unit | `comparators` | 2.0e-4 | 2.0e-4 |

## The model bench

`signoff/foyfront.toml` runs the bench as a command, `python3 -m foyfront.model`, over the cells `mdac1_core`, `mdac2`, `subadc`, `ladder`, `bias` and `drivers`. It works in `$SIGNOFF_DIR`, and every deck it writes includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in place of its own includes, so the stage-1 core is the extracted one and the corner is the one signoff sets. Each block bench runs once per corner:

| deck | what it gives |
|---|---|
| `benches/subadc.sp` | the sub-ADC thresholds at the corner, whose offsets from +-150 mV are the systematic comparator offsets |
| `benches/model/comparators.sp` | 16 sub-ADC copies, each with its own ladder, and 32 unit capacitors, with mismatch switched on and a seed of its own (7); a binary search finds every threshold to 0.125 mV in ten decisions, and a charging current gives every unit |
| `benches/model/loops.sp` | both amplify-phase loops opened at the OTA outputs as in the stability bench: loop gain and its unity crossing, OTA gain and feedback factor |
| `benches/noise.sp` | the noise terms, at the corner's own temperature |
| `benches/model/stages.sp` | both stages, their banks, the stage-2 comparators and the back end, converting 37 samples with forced digits |

The stage bench drives the `drivers` cell from PWL sources with the bridges' 30 ps delay and 0.1 ns edges, and the sources follow the sequencer itself: `benches/model/timeline_tb.sv` runs `sequencer_cosim` in Icarus with its comparator inputs forced to each sample's digits and prints every change of the controls. After three warm-up samples, 32 samples walk at random with a fixed seed, keeping both residues within 0.58 V and moving the input by at most 0.3 V and D1 by at most one from the sample before. The last sample drives stage 1 past its range, and the conversion after it, in which that sample unfolds, drives stage 2 past its range, for the slew rates. The bench reads each bank's residue 0.3 ns before its top plate leaves and the back end's residue 0.3 ns before the fall of `be_sample`, takes each back through the model's own settling to its target, and fits the terms of T1 and T2 for each bank by least squares. The switch charge comes from the step of the summing node when it is released, times 1/beta1. The fits leave 8 to 13 uV rms at tt and up to 96 uV rms at ss_cold. The note on memory between conversions explains the terms of the conversion before and after.

The bench then runs the model three times:

| run | conditions | figures | file |
|---|---|---|---|
| the ramp bench's 64 steps, timing and four discarded conversions | no noise, no mismatch | `ramp_error_mv`, the worst residue error referred to input, as `foyfront.ramp` computes it | `model_ramp_steps.csv` |
| -1 dBFS sine in bin 409 of 4096 (0.99854 MHz at 10 MS/s), no window | noise and mismatch, seed 1 | `sndr_db` | `model_spectrum.csv` (bin, freq_hz, power_dbfs) |
| linear ramp 10 mV past both ends, 32768 conversions | no noise, no mismatch | `inl_lsb`, `dnl_lsb` (not judged) | `model_linearity.csv` (code, dnl_lsb, inl_lsb) |

INL and DNL come from the code density of the slow ramp, about 31.5 hits a code. DNL is each code's hits over the ramp's own density (its slope over one LSB), less one, for codes 1 to 1022, so a transfer that stops short of an end shows its unreached codes as missing (DNL of -1) rather than stretching the others. INL is the running sum of DNL with the straight line through its end points taken off.

## Results

The model bench ran at each corner through `signoff sim signoff/foyfront.toml model --corner C` on commit eee5264, and the transistor figures are the 64-step `ramp` bench of the same circuit at the same corner (extracted stage-1 core). Differences are in mV, referred to input, and CPU time is user plus sys of the whole command.

| corner | transistors (mV) | model (mV) | difference | worst difference at one step | SNDR (dB) | INL (LSB) | DNL (LSB) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.468 | 0.469 | 0.000 | 0.016 | 59.63 | 0.32 | 0.33 | 1.8 |
| ss_cold | 0.353 | 0.392 | 0.039 | 0.091 | 59.95 | 0.28 | 0.14 | 1.9 |
| ss_hot | 0.590 | 0.542 | 0.048 | 0.101 | 59.43 | 0.36 | 0.30 | 2.1 |
| ff_cold | 0.388 | 0.383 | 0.005 | 0.017 | 59.85 | 0.24 | 0.30 | 2.2 |
| ff_hot | 0.372 | 0.356 | 0.016 | 0.024 | 59.27 | 0.26 | 0.27 | 2.5 |

Every corner meets the agreement goal of 0.25 mV and the SNDR row of 55 dB, and the stretch of 58 dB. Scratch runs of the model with the same parameters but without noise and mismatch (not part of the bench) gave 60.4 to 60.6 dB, against 60.96 dB for an ideal 10-bit converter at -1 dBFS, so noise and mismatch take 0.6 to 1.3 dB.

## Running it

`make model` builds `build/model/foyfront_model.vvp` (the model with `benches/model/model_tb.sv`) and `build/model/timeline.vvp`. The model bench compiles its own copies into its run folder, so a run always matches the sources. A run by hand:

    vvp -n build/model/foyfront_model.vvp +ramp=64 +out=ramp.csv +params=model_params.txt

| plusarg | effect |
|---|---|
| `+ramp=N` | the ramp bench's N-step staircase |
| `+sine=BIN`, `+points=N`, `+amplitude_dbfs=A` | coherent sine of BIN cycles in N samples (default 4096, -1 dBFS) |
| `+slow=N`, `+margin=V` | linear ramp over N conversions, V past each end (default 0.01 V) |
| `+params=FILE` | parameter file; without it every parameter is ideal |
| `+noise`, `+mismatch`, `+seed=N` | draws, off by default, seed 1 |
| `+out=FILE` | one line a conversion: input, held residue, Vref, digits, coarse, code and the unfolded bank |

## What the model leaves out

- The model's transfer is linear in each term. At ss_cold a conversion whose D1 jumps from -1 to +1 with a large input step leaves stage 1 up to 7 mV short, which no term carries (see the note on memory between conversions). The ramp never makes such a step, and the sine's steps of up to 0.34 V left no such error on transistors (`doc/sine_segment.md`).
- Comparator noise, kickback and metastability, and the clipping of an OTA at its rails, are not modelled.
- Reference drops are inside the fitted DAC terms, at the bench's 10 ohm and 1 nF per reference.
- The parameters are measured at the five corners only, and the noise terms at the corner's own temperature, where the `noise` row takes 125 C.
