# foyfront

foyfront is the front end of a 10-bit, 10 MS/s pipeline ADC in SKY130 at 1.8 V, for an industrial motor-drive chip that digitises phase-current and vibration sensors. It samples the differential input, resolves two 1.5-bit stages and hands the chip's 8-bit back end two redundant digits and a residue amplified by four. The back end's sampling capacitor, 0.25 pF per side, is the load on every bench.

The stage-1 feedback capacitor is a compound network of two banks, A and B, each made of two 0.75 pF `cap_mim_m3_1` units per side. A bank collects the settled stage-1 residue, then unfolds into stage 2 as its sampling network, one half on the stage-2 feedback node and one half on the DAC node (Simultaneous Capacitor Sharing and Scaling for Reduced Power in Pipeline ADCs, Section III). Stage 1 therefore drives no next-stage load, and stage 2 works on half-size capacitors. The banks alternate under `chA` and `chB`, and the idle bank is reset before it returns to stage 1.

## Block diagram

```
            vinp/vinn                      bank X (A or B) in stage 1
  ──25 Ω──►─┬─────────────┐          ┌──────────────────────────────┐
            │   input TGs  ▼          │                              │
            │   ┌──────── Cs1 3.0 pF ─┴─ s1 ──► OTA1 ──► out1 ───────┘
            │   │   DAC1 (refp/vcm/refn)       ▲ autozero     │
            │   │                              │              ├──► sub-ADC 2 ──┐
            ▼   │                                             │                │
       sub-ADC 1 ─► D1 ─────────────────┐      bank Y (the other) in stage 2    │
            │                            │   ┌── f half ── out2 ◄── OTA2 ◄─ Cos ─ s2
            │                            │   └── d half ── DAC2 (refp/vcm/refn) ◄┘ D2
            ▼                            ▼                          │
   ladder (refp..refn)          sequencer (Icarus, d_cosim)         ▼
   bias (beta multiplier)       phase drivers              resp/resn ──► back end 0.25 pF
                                d1, d2, coarse, be_sample
```

## Ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V and ground |
| `vinp`, `vinn` | input | 1.2 Vpp differential around 0.9 V |
| `refp`, `refn`, `vcm` | input | 1.20, 0.60 and 0.90 V from the chip |
| `clk` | input | 160 MHz, sixteen ticks a conversion |
| `rst_n` | input | asynchronous reset, active low, at least 200 ns |
| `resp`, `resn` | output | residue times four, valid at the fall of `be_sample` |
| `be_sample` | output | back-end sampling phase |
| `d1_1 d1_0`, `d2_1 d2_0` | output | stage digits aligned with the residue, 00 = -1, 01 = 0, 11 = +1 |
| `coarse_2..0` | output | 2 D1 + D2 + 3, aligned with the residue |

## Results

RESULTS_TABLE

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command; only its verdict SIGNOFF PASS is signed off), ngspice 45 with d_cosim, Icarus Verilog 13, GNU make and Python 3 with numpy, scipy, gdstk and pytest. The SKY130 kit is read from `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make typ RAMP=64` | the whole front end on transistors at tt, converting a 64-step full-scale ramp; prints each step's digits and residue error |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make corners`, `make mc` | the ramp at the five corners, and at tt with three mismatch seeds |
| `make sequencer` | the sequencer's reset test in Icarus |

`.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit file per block; `foyfront.spice` is the top level |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim container |
| `benches/` | ngspice decks run by `signoff`, and the sequencer's reset test |
| `python/foyfront/` | raw-file reader and ramp analysis |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | design review and notes on design failures |
