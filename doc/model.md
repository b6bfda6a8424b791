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

**Stage 1** (`mdac1_model.sv`). Sampling starts when `phi1` rises. The Cs1 bottom plates then step from the DAC1 level of the conversion before (half a) and vcm (half b) to the input, a kick of 2 Vs - D1' Vref (in the input's volts), which OTA1 takes back in unity feedback until the summing node is released at the fall of `phi1e`. There the input Vs = Vinp - Vinn is taken, and what OTA1 has not yet taken back joins the charge:

    r = k_kick kick + k_slew settle(kick -> 0, t_sample; tau_r, SR_r) + k_over over1'

with kick = 2 Vs - D1' Vref, t_sample from the rise of `phi1` to the fall of `phi1e`, and over1' the amount by which OTA1 was driven past its range in the conversion before. When the DAC1 selects rise with `phi2`, the bank X that sits across OTA1 (A or B, from `a1b` and `b1b`) gets the target

    T1 = g1 [2 (1 + eps_in,X) Vs - (1 + eps_dac,X) D1 Vref] + r + k_inj Vs + o1,X
         + mu_res,X R1' + mu_dac2,X D2' Vref,    g1 = (1 + 1/A1) / (1 + 1/(beta1 A1))

where the primed terms belong to the conversion before: its stage-1 residue, and the DAC2 level that stage 2 applies while stage 1 samples. The factor g1 is that of a bank that holds charge, so the gain error passed on is (Cs1 + Cp)/(Cb A1). The eps terms are the ratios of the bank's capacitors, k_inj is the autozero switch's charge against the input, and o1,X the bank's offset. OTA1's output then moves toward (1 - tail1) T1, where tail1 is the slow tail of the step that the amplifier still owes at the release, as a single pole of time constant tau1 with a slew limit SR1 from zero over the time since `phi2` rose (`model/settling.svh`). When the bank's top plate leaves the summing node (`a1t` or `b1t` falls), the bank holds that value V, unless it lies past OTA1's range L1. The output then stops at L1, the summing node takes the rest through the feedback factor, and the bank holds

    R1 = sign(V) [(1 - beta1) L1 + beta1 |V|],    over1 = V - sign(V) L1.

The stage-2 comparators read OTA1's output, stopped at L1. A bank's residue is cleared when its reset (`ar`, `br`) rises.

**Stage 2** (`mdac2_model.sv`). When bank X unfolds (`a2` or `b2`), its f half closes across OTA2 and its d half takes the DAC2 level:

    T2 = g2 [(2 + rho_X) (1 + eta_X) R1 - (1 + rho_X) D2 Vref] + o2,X + lambda_in,X Vb + lambda_dac1,X D1 Vref
         + k2_over over2',    g2 = 1 / (1 + 1/(beta2 A2))

with rho_X = Cd/Cf - 1 and eta_X the charge of the bank that reaches the feedback node, both from the capacitors, Vb the Cs1 bottom plates (tracking the next sample's input while stage 2 amplifies), D1 Vref the level they held when the bank left stage 1, and over2' the amount by which OTA2 was driven past its range in the conversion before. The output at the fall of `be_sample` is (1 - tail2) T2 settled with tau2 and SR2 over the time since the bank arrived, and stops at the range L2.

**Comparators** (`subadc_model.sv`). Each sub-ADC decides on the rise of its `lat` against +Vref/4 and -Vref/4 plus an offset of each comparator, and holds its outputs low while `lat` is low, as the buffered StrongARMs do.

**Back end** (`back_end.sv`). The bench's ideal 8-bit back end takes `resp - resn` at the fall of `be_sample` and makes the code B + 128 (2 D1 + D2 + 3), with B = floor((residue/Vref + 1) 128) clipped to 0..255, as `output_code` in `python/foyfront/ramp.py`.

**Noise and mismatch** are drawn only with `+noise` and `+mismatch`, from `$dist_normal` with the seed of `+seed` (default 1). Noise adds a draw of the sampling term to Vs, twice the stage-1 amplify term to T1 and four times the two stage-2 terms (root sum of squares) to T2, each input-referred as the `noise` bench gives them. Mismatch draws every unit capacitor of Cs1 and of both banks as 1 + sigma_u N(0, 1), so each bank's eps_in, eps_dac and rho move with its own units, and each comparator's offset moves by a draw of the comparator sigma.

## Parameters

The bench writes the parameters into its run folder as `model_params.json` (with the block figures behind them) and as `model_params.txt`, one `name value` a line, which the model reads with `+params=FILE`. The model prints every name that it reads, and the bench fails on a name in the file that the model never read. A range of 0 means no limit, and a time constant of 0 means no settling.

| name | meaning | from |
|---|---|---|
| `s1_gain`, `s2_gain` | OTA gain from its own input at 100 kHz | `loops` |
| `s1_beta`, `s2_beta` | feedback factor in the amplify phase | `loops` |
| `s1_tau_ns`, `s2_tau_ns` | time constant of the late half of each stage's step | `stages`, waveforms |
| `s1_slew_v_per_us`, `s2_slew_v_per_us` | differential slew rate on a step past the output range | `stages`, slew sample |
| `s1_tail`, `s2_tail` | share of the step still owed at the release (tail1, tail2) | `stages`, fit |
| `s1_range_v`, `s2_range_v` | differential output at which the OTA's gain from its own input falls to a tenth (L1, L2) | `ranges` |
| `s1_ratio_in_X`, `s1_ratio_dac_X` | eps_in and eps_dac of bank X | capacitances of the netlist |
| `s2_ratio_X`, `s2_transfer_X` | rho and eta of bank X | capacitances of the netlist |
| `s1_injection_gain` | k_inj, the autozero switch's charge against the input | `stages`, fit |
| `s1_recovery_kick`, `s1_recovery_slew`, `s1_recovery_over` | k_kick, k_slew and k_over | `stages`, fit |
| `s1_recovery_tau_ns`, `s1_recovery_slew_v_per_us` | tau_r and SR_r of OTA1's recovery, searched on a grid | `stages`, fit |
| `s2_recovery_over` | k2_over | `stages`, fit |
| `s1_offset_X_mv`, `s2_offset_X_mv` | offsets o1 and o2 of bank X, the switch charge's constant part included | `stages`, fit |
| `s1_memory_residue_X`, `s1_memory_dac2_X` | mu_res and mu_dac2 of bank X | `stages`, fit |
| `s2_coupling_input_X`, `s2_coupling_dac1_X` | lambda_in and lambda_dac1 of bank X | `stages`, fit |
| `s1_sample_noise_uv`, `s1_amplify_noise_uv`, `s2_storage_noise_uv`, `s2_amplify_noise_uv` | input-referred noise terms at the corner's temperature | `noise` |
| `sub1_high_offset_mv` and the like | systematic threshold offset of each comparator | `subadc` |
| `comparator_sigma_mv` | comparator and ladder offset sigma | `comparators` |
| `cap_unit_sigma` | relative sigma of one 22 um unit | `comparators` |

The values at each corner, from the runs named under Results:

| parameter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `s1_gain` | 6.93e+03 | 5.18e+03 | 5.24e+03 | 8.82e+03 | 7.73e+03 |
| `s1_beta` | 0.264 | 0.275 | 0.271 | 0.256 | 0.25 |
| `s1_tau_ns` | 2.99 | 3.42 | 3.28 | 4.19 | 3.37 |
| `s1_slew_v_per_us` | 107 | 68.4 | 94 | 122 | 167 |
| `s1_tail` | 9.81e-05 | 0.000114 | 0.00015 | -4.48e-05 | -8.04e-05 |
| `s1_range_v` | 0.884 | 1.04 | 0.594 | 1.06 | 0.612 |
| `s1_injection_gain` | 0.000199 | 0.000315 | 0.00018 | 0.000174 | 0.000191 |
| `s1_recovery_kick` | -6.11e-05 | -0.000631 | -0.000147 | -0.00217 | -0.000124 |
| `s1_recovery_slew` | 0.000531 | 0.000765 | 0.000975 | 0.0431 | 0.000588 |
| `s1_recovery_tau_ns` | 1.6 | 5.14 | 1.6 | 13.6 | 0.737 |
| `s1_recovery_slew_v_per_us` | 34 | 4.78 | 34 | 101 | 27.3 |
| `s1_recovery_over` | -0.00205 | -0.00302 | -0.00075 | -0.00299 | -0.00239 |
| `s1_sample_noise_uv` | 80 | 67.6 | 88.9 | 74.1 | 97 |
| `s1_amplify_noise_uv` | 91.9 | 80.2 | 103 | 85.1 | 112 |
| `s2_gain` | 7.08e+03 | 4.85e+03 | 5.51e+03 | 8.99e+03 | 8.52e+03 |
| `s2_beta` | 0.286 | 0.314 | 0.307 | 0.264 | 0.254 |
| `s2_tau_ns` | 3.72 | 5.02 | 4.99 | 3.08 | 2.75 |
| `s2_slew_v_per_us` | 87.8 | 50.7 | 78.8 | 101 | 140 |
| `s2_tail` | -0.000251 | -0.000213 | -0.000227 | -0.000169 | -0.000185 |
| `s2_range_v` | 1.05 | 1.08 | 0.691 | 1.23 | 0.837 |
| `s2_recovery_over` | -0.000302 | -7.81e-05 | -0.000581 | -9.74e-05 | -0.000224 |
| `s2_storage_noise_uv` | 65.1 | 53.9 | 72.2 | 60.5 | 80.9 |
| `s2_amplify_noise_uv` | 81.8 | 70.2 | 89 | 76.3 | 101 |
| `s1_ratio_in_a` | -0.000105 | -9.41e-05 | -9.41e-05 | -0.000119 | -0.000119 |
| `s1_ratio_dac_a` | -0.0001 | -8.94e-05 | -8.94e-05 | -0.000113 | -0.000113 |
| `s1_offset_a_mv` | -0.0288 | -0.0703 | -0.0632 | 0.0316 | -0.108 |
| `s1_memory_residue_a` | 0.000104 | 7.94e-06 | 0.000142 | -1.08e-05 | 0.000464 |
| `s1_memory_dac2_a` | -4.46e-05 | 8.61e-05 | -2.84e-05 | -1.16e-05 | -0.000173 |
| `s2_ratio_a` | -0.000152 | -0.000136 | -0.000136 | -0.000171 | -0.000171 |
| `s2_transfer_a` | 3.66e-08 | 3.27e-08 | 3.27e-08 | 4.13e-08 | 4.13e-08 |
| `s2_offset_a_mv` | 0.00579 | 0.00353 | 0.0177 | 0.00431 | 0.00532 |
| `s2_coupling_input_a` | 4.17e-05 | 8.63e-05 | 0.000113 | 3.78e-05 | 3.78e-05 |
| `s2_coupling_dac1_a` | 4.84e-05 | 0.000155 | 0.000115 | 5.41e-05 | 4.84e-05 |
| `s1_ratio_in_b` | -5.77e-05 | -5.16e-05 | -5.16e-05 | -6.51e-05 | -6.51e-05 |
| `s1_ratio_dac_b` | -5.81e-05 | -5.19e-05 | -5.19e-05 | -6.55e-05 | -6.55e-05 |
| `s1_offset_b_mv` | -0.0166 | -0.00706 | -0.0575 | 0.0363 | -0.0838 |
| `s1_memory_residue_b` | -2.16e-05 | 0.000114 | 0.000139 | -4.39e-05 | -8.11e-05 |
| `s1_memory_dac2_b` | -1.09e-05 | -0.000112 | -6.17e-05 | -9.28e-06 | 8.44e-05 |
| `s2_ratio_b` | -0.000138 | -0.000123 | -0.000123 | -0.000156 | -0.000156 |
| `s2_transfer_b` | 5.61e-08 | 5.01e-08 | 5.01e-08 | 6.33e-08 | 6.33e-08 |
| `s2_offset_b_mv` | 0.00704 | 0.0173 | 0.0269 | 0.0066 | 0.00751 |
| `s2_coupling_input_b` | -0.000128 | -0.00015 | -0.000148 | -0.000132 | -0.00014 |
| `s2_coupling_dac1_b` | 3.87e-05 | 4.42e-05 | 4.71e-05 | 4.52e-05 | 4.18e-05 |
| `sub1_high_offset_mv` | -0.169 | -0.169 | -0.169 | -2.67 | -0.169 |
| `sub1_low_offset_mv` | 0.169 | 0.169 | 0.169 | 2.67 | 0.169 |
| `sub2_high_offset_mv` | -0.169 | -0.169 | -0.169 | -2.67 | -0.169 |
| `sub2_low_offset_mv` | 0.169 | 0.169 | 0.169 | 2.67 | 0.169 |
| `comparator_sigma_mv` | 8.03 | 8.24 | 8.11 | 8.13 | 8.1 |
| `cap_unit_sigma` | 0.0002 | 0.000199 | 0.000199 | 0.000201 | 0.000201 |

## The model bench

`signoff/foyfront.toml` runs the bench as a command, `python3 -m foyfront.model`, over the cells `mdac1_core`, `mdac2`, `subadc`, `ladder`, `bias` and `drivers`. It works in `$SIGNOFF_DIR`, and every deck it writes includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in place of its own includes, so the stage-1 core is the extracted one and the corner is the one signoff sets. Each block bench runs once per corner:

| deck | what it gives |
|---|---|
| `benches/subadc.sp` | the sub-ADC thresholds at the corner, whose offsets from +-150 mV are the systematic comparator offsets |
| `benches/model/comparators.sp` | 16 sub-ADC copies, each with its own ladder, and 32 unit capacitors, with mismatch switched on and a seed of its own (7); a binary search finds every threshold to 0.125 mV in ten decisions, and a charging current gives every unit |
| `benches/model/loops.sp` | both amplify-phase loops opened at the OTA outputs as in the stability bench: loop gain and its unity crossing, OTA gain and feedback factor |
| `benches/model/ranges.sp` | both OTAs in their amplify loops, each output walked from zero to +-1.7 V by a source between the OTA and its network, with the OTA's input read at every level |
| `benches/noise.sp` | the noise terms, at the corner's own temperature |
| `benches/model/stages.sp` | both stages, their banks, the stage-2 comparators and the back end, converting 52 samples with forced digits |

The capacitor ratios need no simulation. The bench reads every capacitor of `mdac1_core` and `mdac2` from `$SIGNOFF_NETLIST` (the extracted wiring with its MIM overlap capacitors, and each MIM unit at the corner's unit value from the `comparators` bench) and forms, for each bank, the differential capacitance (pp - pn - np + nn)/2 from the summing node and the bank's top plate to each net that moves. In stage 1 these are the two Cs1 halves and the output side (the OTA output, `out1` and the bank's bottom plates); in stage 2 the output side and the DAC2 side, against the bank's own units, which carry the charge. A coupling crossed between p and n counts against the ratio.

The stage bench drives the `drivers` cell from PWL sources with the bridges' 30 ps delay and 0.1 ns edges, and the sources follow the sequencer itself: `benches/model/timeline_tb.sv` runs `sequencer_cosim` in Icarus with its comparator inputs forced to each sample's digits and prints every change of the controls. After three warm-up samples, 32 samples walk at random with a fixed seed, keeping both residues within 0.58 V and moving the input by at most 0.3 V and D1 by at most one from the sample before. Then 15 samples of a pattern of its own take full-scale steps and four over-range inputs (0.95, -0.85, 0.75 and -1.0 V), each followed by an in-range input of the opposite digit, on both banks. The last sample drives stage 1 past its range with the wrong digit, and the conversion after it drives stage 2 past its range, for the slew rates.

The bench reads each bank's residue 0.3 ns before its top plate leaves and the back end's residue 0.3 ns before the fall of `be_sample`. It fits one time constant to the late half of every in-range step of each stage (a single pole with each step's own start and end), takes each held residue back through that pole and the slew rate to its target, and fits the terms of T1 and T2 by least squares, those of OTA1 and OTA2 common to both banks and the offsets and couplings bank by bank. The recovery's time constant and slew rate are searched on a grid (0.5 to 20 ns, 2 to 300 V/us) for the least residual. At corners where OTA1 does not slew much while it samples, the search ends at an edge of the grid and the slewing term's coefficient stays at 1e-3 or less (against -0.15 at ss_cold), so it only shapes the largest kicks. The note on settling and recovery in the model explains why the terms are split this way.

The bench then runs the model:

| run | conditions | figures | file |
|---|---|---|---|
| the ramp bench's 64 steps, timing and four discarded conversions | no noise, no mismatch | `ramp_error_mv`, the worst residue error referred to input, as `foyfront.ramp` computes it | `model_ramp_steps.csv` |
| the same ramp once for each effect switched off | no noise, no mismatch | `budget_*` | `model_budget.csv` |
| the `steps` pattern of `python/foyfront/steps.py` after four conversions on its first value | no noise, no mismatch | `step_error_mv`, the worst residue error of an in-range conversion | `model_steps_table.csv` |
| -1 dBFS sine in bin 409 of 4096 (0.99854 MHz at 10 MS/s), no window | noise and mismatch, seed 1 | `sndr_db` | `model_spectrum.csv` (bin, freq_hz, power_dbfs) |
| the same sine in bins 409, 819, 1229, 1639 and 2047 (up to 4.998 MHz) | noise and mismatch, seed 1 | `sndr_BIN_db` | `model_sndr_frequency.csv` (bin, freq_hz, sndr_db) |
| linear ramp 10 mV past both ends, 32768 conversions | no noise, no mismatch | `inl_lsb`, `dnl_lsb` (not judged) | `model_linearity.csv` (code, dnl_lsb, inl_lsb) |

No fit sees the `steps` pattern, so the goals that hold it within 0.25 mV of the transistors' `steps` bench test the model on conversions it was not fitted to.

INL and DNL come from the code density of the slow ramp, about 31.5 hits a code. DNL is each code's hits over the ramp's own density (its slope over one LSB), less one, for codes 1 to 1022, so a transfer that stops short of an end shows its unreached codes as missing (DNL of -1) rather than stretching the others. INL is the running sum of DNL with the straight line through its end points taken off.

## Residue-error budget

Effects of opposite sign cancel in a worst value, so the budget is taken at one step: the worst step of the model's ramp, with its signed error, and the slope of the error against the input over each stage-1 segment (D1 = -1, 0 and +1, in percent). Each effect's share is what the error or the slope loses when that effect's parameters take their ideal values and the ramp is run again. The shares add up to the whole within 1 uV, since the terms are nearly linear.

| effect | parameters switched off |
|---|---|
| OTA1 gain | `s1_gain` |
| OTA2 gain | `s2_gain` |
| settling | `s1_tau_ns`, `s1_tail`, `s2_tau_ns`, `s2_tail` |
| ratio | `s1_ratio_*`, `s2_ratio_*`, `s2_transfer_*` |
| memory and coupling | `s1_memory_*`, `s2_coupling_*` |
| switch charge | `s1_injection_gain` |
| recovery | `s1_recovery_*`, `s2_recovery_over` |
| offsets | `s1_offset_*`, `s2_offset_*` |
| comparators and range | `sub*_offset_mv`; `s1_range_v`, `s2_range_v` (no share on the ramp) |

The budget from the runs named under Results, in mV referred to the input at the worst step of the model's ramp (its input in the first row):

| effect | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst step, input (mV) | -590.6 | -590.6 | 571.9 | -590.6 | 571.9 |
| OTA1 gain | +0.117 | +0.148 | -0.139 | +0.096 | -0.105 |
| OTA2 gain | +0.069 | +0.092 | -0.072 | +0.059 | -0.056 |
| settling | -0.003 | +0.072 | -0.051 | -0.018 | +0.043 |
| ratio | +0.016 | +0.014 | -0.012 | +0.018 | -0.015 |
| memory and coupling | +0.022 | +0.015 | +0.002 | +0.028 | -0.010 |
| switch charge | -0.059 | -0.093 | +0.051 | -0.051 | +0.055 |
| recovery | +0.018 | +0.035 | -0.040 | +0.003 | -0.034 |
| offsets | -0.007 | +0.001 | -0.022 | +0.020 | -0.040 |
| comparators | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| range | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| sum | +0.174 | +0.284 | -0.283 | +0.153 | -0.163 |
| left over | +0.000 | +0.000 | -0.000 | +0.000 | -0.000 |
| model, worst ramp step | +0.174 | +0.285 | -0.283 | +0.154 | -0.163 |

The slope of the error against the input over each stage-1 segment, low/middle/high (D1 = -1/0/+1), in percent, from the same runs:

| effect | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA1 gain | -0.040/-0.040/-0.040 | -0.051/-0.051/-0.051 | -0.051/-0.051/-0.051 | -0.033/-0.033/-0.033 | -0.039/-0.039/-0.039 |
| OTA2 gain | -0.011/+0.006/-0.011 | -0.014/+0.009/-0.014 | -0.013/+0.008/-0.013 | -0.009/+0.005/-0.009 | -0.010/+0.006/-0.010 |
| settling | -0.005/-0.013/-0.005 | -0.016/-0.011/-0.016 | -0.017/-0.015/-0.017 | +0.002/-0.004/+0.002 | +0.012/+0.005/+0.012 |
| ratio | -0.004/+0.001/-0.004 | -0.004/+0.001/-0.004 | -0.004/+0.001/-0.004 | -0.004/+0.001/-0.005 | -0.004/+0.001/-0.005 |
| memory and coupling | -0.002/-0.002/-0.000 | +0.003/+0.007/+0.005 | +0.006/+0.003/+0.007 | -0.006/-0.004/-0.004 | +0.009/+0.004/+0.011 |
| switch charge | +0.010/+0.010/+0.010 | +0.016/+0.016/+0.016 | +0.009/+0.009/+0.009 | +0.009/+0.009/+0.009 | +0.010/+0.010/+0.010 |
| recovery | -0.006/-0.004/-0.005 | -0.027/-0.037/-0.022 | -0.015/-0.010/-0.012 | -0.001/-0.001/-0.001 | -0.012/-0.008/-0.010 |
| offsets | -0.000/-0.000/-0.000 | -0.001/-0.002/-0.001 | -0.000/-0.000/-0.000 | -0.000/-0.000/-0.000 | -0.000/-0.001/-0.000 |
| comparators | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 |
| range | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 | +0.000/+0.000/+0.000 |
| sum | -0.058/-0.042/-0.056 | -0.095/-0.069/-0.087 | -0.085/-0.055/-0.082 | -0.043/-0.026/-0.041 | -0.036/-0.022/-0.032 |
| left over | -0.000/-0.000/-0.000 | -0.000/-0.000/-0.000 | -0.000/-0.000/-0.000 | -0.000/-0.000/-0.000 | +0.000/-0.000/+0.000 |
| model, worst ramp step | -0.058/-0.042/-0.056 | -0.095/-0.069/-0.087 | -0.085/-0.055/-0.082 | -0.043/-0.026/-0.041 | -0.036/-0.022/-0.032 |

At tt the worst step is the bottom of the ramp, and its +0.17 mV is mostly the finite gain of OTA1 (+0.12) and OTA2 (+0.07), less the switch charge (-0.06). Every corner now has a slope of -0.02 to -0.10% a segment, of which OTA1's gain is -0.03 to -0.05% and OTA2's about -0.01%. Settling is at most 0.07 mV (ss_cold), the couplings between the banks at most 0.03 mV, the recovery from the sampling kick at most 0.04 mV, and the capacitor ratios less than 0.02 mV at any corner. Against the budget of commit 0ada185, before the clamp, the layout of the banks and the OTA1 bias, the recovery share fell from 0.14 to 0.02 mV at tt and the couplings from 0.11 to 0.02 mV.

## Results

The figures below are from the `model`, `ramp` and `steps` benches of the clean-clone CI run of commit facd361 (`.ci/run`, then `signoff run signoff/foyfront.toml`), whose circuit has the sampling clamp and the OTA1 bias of 15 uA. Differences are in mV, referred to input.

| corner | ramp, transistors | ramp, model | difference | steps, transistors | steps, model | difference | SNDR (dB) | INL, DNL (LSB) | fit left, stage 1 and 2 (uV rms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.210 | 0.174 | 0.036 | 0.213 | 0.267 | 0.054 | 59.92 | 0.15, 0.17 | 35, 72 |
| ss_cold | 0.333 | 0.285 | 0.048 | 0.288 | 0.245 | 0.042 | 59.99 | 0.27, 0.24 | 98, 157 |
| ss_hot | 0.305 | 0.283 | 0.022 | 0.312 | 0.345 | 0.032 | 59.65 | 4.16, 2.72 | 48, 163 |
| ff_cold | 0.143 | 0.154 | 0.011 | 0.138 | 0.213 | 0.075 | 60.03 | 0.13, 0.11 | 21, 70 |
| ff_hot | 0.187 | 0.163 | 0.024 | 0.447 | 0.729 | 0.282 | 59.59 | 0.12, 0.11 | 118, 75 |

Every corner meets the agreement goal of 0.25 mV on the ramp and the SNDR row of 55 dB, and the stretch of 58 dB. On the `steps` pattern, which no fit sees, four corners meet the 0.25 mV goal and ff_hot misses it at 0.282 mV, so that goal stands in `signoff/pending`. Its worst conversion is -550 mV after +900 mV, where the model is 0.73 mV off and the transistors 0.45 mV. At ff_hot the model clips stage 1 at its fitted range of 0.61 V, while the transistors' OTA1 keeps moving past it, and the over-range term fitted on the stage bench's own over-range inputs then makes twice the next conversion's error. The same range is behind the INL and DNL at ss_hot: the fitted range of 0.59 V lies below the largest stage-1 residue of a ramp past full scale, so in the model's slow ramp the inputs near both ends of full scale pile up on the two outermost codes (DNL of +2.7 at codes 1 and 1022, +1.5 at 2 and 1021), while the transistors' ramp has no code error at any corner. The range bench reads where OTA1's gain falls to a tenth, which is earlier than where the stage stops holding its residue.

SNDR of the -1 dBFS sine against its frequency, in dB, from the same runs:

| corner | 0.999 MHz | 2.000 MHz | 3.000 MHz | 4.001 MHz | 4.998 MHz |
|---|---|---|---|---|---|
| tt | 59.92 | 59.98 | 59.91 | 60.02 | 59.98 |
| ss_cold | 59.99 | 59.96 | 60.00 | 60.16 | 60.08 |
| ss_hot | 59.65 | 59.73 | 59.65 | 59.69 | 59.73 |
| ff_cold | 60.03 | 60.21 | 60.08 | 60.14 | 60.15 |
| ff_hot | 59.59 | 59.71 | 59.56 | 59.62 | 59.57 |

With the sampling clamp, OTA1 no longer slews through its sampling phase at ss_cold, and the model finds no loss up to 5 MHz at any corner. On transistors, a segment of the sine at 4.880 MHz was run at tt (the sine segment document); its conversions came out 0.76 to 1.70 mV from the model's once the input network's lag was taken off as a delay. The model carries no input network, so this table does not show that share.


## Running it

`make model` builds `build/model/foyfront_model.vvp` (the model with `benches/model/model_tb.sv`) and `build/model/timeline.vvp`. The model bench compiles its own copies into its run folder, so a run always matches the sources. A run by hand:

    vvp -n build/model/foyfront_model.vvp +ramp=64 +out=ramp.csv +params=model_params.txt

| plusarg | effect |
|---|---|
| `+ramp=N` | the ramp bench's N-step staircase |
| `+sine=BIN`, `+points=N`, `+amplitude_dbfs=A` | coherent sine of BIN cycles in N samples (default 4096, -1 dBFS) |
| `+slow=N`, `+margin=V` | linear ramp over N conversions, V past each end (default 0.01 V) |
| `+inputs=FILE` | one input a line for every conversion from the first, each held from tick 9 of the conversion before (the `steps` pattern and the sine segment) |
| `+params=FILE` | parameter file; without it every parameter is ideal |
| `+noise`, `+mismatch`, `+seed=N` | draws, off by default, seed 1 |
| `+out=FILE` | one line a conversion: input, held residue, Vref, digits, coarse, code and the unfolded bank |

## What the model leaves out

- OTA1 and OTA2 stop hard at their ranges, where the transistors go on moving, slowly, toward their rails. An over-range conversion of the `steps` pattern (+-0.9 V) therefore leaves the model's stage 2 at its range, 0.08 to 0.14 V short of the transistors' residue at the input (the `steps` bench on the circuit of commit f5d8487), and the conversion after it carries the recovery terms fitted to that. The in-range conversions, which the goals judge, do not see the difference directly.
- The recovery is a single pole with a slew limit fitted to the stage bench's pattern. At ss_cold the conversions after the `steps` pattern's largest kicks are 4 to 5 mV off on transistors (the same `steps` bench), and the model meets each within 0.47 mV and the worst within 0.08 mV.
- Near half the rate the transistors lose 2 to 2.7 mV more than the model at tt (the sine segment document), partly the input network's lag, which the model does not carry, and partly an error that grows through the segment.
- The stage-2 terms leave 79 to 155 uV rms of the stage bench's residues (20 to 40 uV at the input), more than the stage-1 terms at tt, because its ratios now come from the capacitors and only a common tail is fitted.
- Comparator noise, kickback and metastability are not modelled.
- Reference drops are inside the fitted offsets and tails, at the bench's 10 ohm and 1 nF per reference.
- The parameters are measured at the five corners only, and the noise terms at the corner's own temperature, where the `noise` row takes 125 C.
