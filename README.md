# foyfront

foyfront is the front end of a 10-bit, 10 MS/s pipeline ADC in SKY130 at 1.8 V, for an industrial motor-drive chip that digitises phase-current and vibration sensors. It samples the differential input, resolves two 1.5-bit stages and hands the chip's 8-bit back end two redundant digits and a residue amplified by four. The back end's sampling capacitor, 0.25 pF per side, is the load on every bench.

The stage-1 feedback capacitor is a compound network of two banks, A and B, each made of two 22 um `cap_mim_m3_1` units per side, about 0.98 pF each at tt (the unit that the model's `comparators` bench measured at commit c6b1509), so a bank is about 1.96 pF a side and Cs1, four units, about 3.9 pF a side. A bank collects the settled stage-1 residue, then unfolds into stage 2 as its sampling network, one half on the stage-2 feedback node and one half on the DAC node (Simultaneous Capacitor Sharing and Scaling for Reduced Power in Pipeline ADCs, Section III). Stage 1 therefore drives no next-stage load, and stage 2 works on half-size capacitors. The banks alternate under `chA` and `chB`, and the idle bank is reset before it returns to stage 1.

## Block diagram

```
            vinp/vinn                      bank X (A or B) in stage 1
  ──25 Ω──►─┬─────────────┐          ┌──────────────────────────────┐
            │   input TGs  ▼          │                              │
            │   ┌──── Cs1 4 × 0.98 pF ┴─ s1 ──► OTA1 ──► out1 ───────┘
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
| `vinp`, `vinn` | input | 1.2 Vpp differential around 0.9 V; after an input of +-1.0 V differential, the next conversion misses the 0.9 mV residue limit at ff_hot |
| `refp`, `refn`, `vcm` | input | 1.20, 0.60 and 0.90 V from the chip |
| `clk` | input | 160 MHz, sixteen ticks a conversion |
| `rst_n` | input | asynchronous reset, active low, at least 200 ns; the first four conversions after `rst_n` rises are not valid, and the first of them misses the residue limit at ss_cold |
| `resp`, `resn` | output | residue times four, valid at the fall of `be_sample` |
| `be_sample` | output | back-end sampling phase |
| `d1_1 d1_0`, `d2_1 d2_0` | output | stage digits aligned with the residue, 00 = -1, 01 = 0, 11 = +1 |
| `coarse_2..0` | output | 2 D1 + D2 + 3, aligned with the residue |

## Results

Every figure below comes from `.ci/run` (`make test`) in a clean clone of commit facd361 with an empty HOME. Its `signoff run` ended SIGNOFF PASS for `signoff/mdac1_core.toml` and `signoff/crossed.toml`. For `signoff/foyfront.toml` it failed on two items. One is the goal that holds the model to the transistors on the `steps` pattern at ff_hot, which now stands in `signoff/pending`. The other is the planted fault `sampling_clamp_dropped`, which the `steps` bench no longer caught once OTA1's bias was raised, and which the logic bench catches since commit 23f994e (a patched copy through `make sequencer`, 1029 failures). The stage-1 core is the extracted layout (Magic's capacitances, its parallel fingers joined by `make extract`) in every whole-circuit, stability, noise and model block bench, and every other block is its schematic. Corners are tt (1.80 V, 27 C), ss at 1.71 V and -40 or 125 C, and ff at 1.89 V and -40 or 125 C, with slow or fast resistors and capacitors. The noise rows are taken at 125 C at every corner. `doc/datasheet.md` holds the same run with its plots.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| ramp steps more than 1 LSB off (`ramp`, 64 steps) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| worst residue error, referred to input (`ramp`) | 0.9 mV | 0.210 | 0.333 | 0.305 | 0.143 | 0.187 | met |
| the same with mismatch, three fixed seeds at tt | 1.2 mV | 0.450, 0.358, 0.388 | | | | | met |
| worst residue error of an in-range conversion after full-scale steps and over-range inputs up to +-0.9 V differential, 1.5 times full scale (`steps`) | 0.9 mV | 0.213 | 0.288 | 0.312 | 0.138 | 0.447 | met |
| conversions of the `steps` pattern more than 1 LSB off | 0 | 0 | 0 | 0 | 0 | 0 | met |
| input-referred noise at 125 C (`noise`, estimate) | 230 uV rms | 187.6 | 177.7 | 177.7 | 197.0 | 197.0 | met |
| stage-1 amplify phase margin (`stability`) | 55 deg | 80.5 | 82.7 | 81.0 | 80.6 | 78.3 | met |
| stage-2 amplify phase margin | 55 deg | 86.5 | 88.9 | 87.8 | 86.0 | 84.7 | met |
| common-mode loop margins, stage 1 and 2 (estimates) | 55 deg | 98.4, 93.5 | 100.2, 97.0 | 99.9, 95.5 | 97.5, 92.3 | 99.3, 93.7 | met |
| unity-feedback margins, OTA1 and OTA2 | 55 deg | 80.8, 86.9 | 84.7, 93.4 | 81.9, 89.7 | 80.3, 84.7 | 77.8, 82.7 | met |
| gain-booster loops, worst of 16 | 55 deg | 70.1 | 73.1 | 72.6 | 67.4 | 68.3 | met |
| supply power (`power`, two conversions) | 3.5 mW | 2.64 | | | | | met |
| bias start-up (`startup`) | 5 us | 0.035 | 0.143 | 0.032 | 0.000 | 0.000 | met |
| worst switch on-resistance times load (`switches`) | 1 ns | 0.49 | 0.90 | 0.67 | 0.35 | 0.41 | met |
| CMFB precharge switch on-resistance times load | 20 ns | 2.17 | 4.30 | 3.03 | 1.49 | 1.70 | met |
| sub-ADC threshold error (`subadc`) | 50 mV | 0.17 | 0.17 | 0.17 | 2.67 | 0.17 | met |
| banks alternate on their plates, coarse sum correct (`ramp`) | 0 steps | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| common mode of the first kept conversion | 0.85 to 0.95 V | 0.903 | 0.893 | 0.899 | 0.909 | 0.900 | met |
| SNDR, -1 dBFS near 1 MHz, 4096 points (`model`) | 55 dB (58 stretch) | 59.92 | 59.99 | 59.65 | 60.03 | 59.59 | met |
| model's worst ramp residue error (`model`) | | 0.174 | 0.285 | 0.283 | 0.154 | 0.163 | |
| model against transistors on the ramp, same corner | 0.25 mV | 0.036 | 0.048 | 0.022 | 0.011 | 0.024 | met |
| model's worst error on the `steps` pattern, which no fit uses | | 0.267 | 0.245 | 0.345 | 0.213 | 0.729 | |
| model against transistors on the `steps` pattern | 0.25 mV | 0.054 | 0.042 | 0.032 | 0.075 | 0.282 | open at ff_hot |
| INL and DNL of the model over a slow ramp (LSB) | | 0.15, 0.17 | 0.27, 0.24 | 4.16, 2.72 | 0.13, 0.11 | 0.12, 0.11 | |
| logic bench failures, reset unknowns (Icarus, around the model) | 0, 0 | 0, 0 | | | | | met |
| routed logic: violations, setup and hold slack (`flow`, ss and ff, 5% derate) | 0, 0 ns, 0 ns | 0, 0.044, 0.158 | | | | | met |
| stage-1 loop of the core alone (`core_loop`, `signoff/mdac1_core.toml`) | 55 deg | 80.5 | 82.7 | 81.0 | 80.5 | 78.2 | met |
| summing node to its own output, extracted | 0.5 fF | 0 | | | | | met |
| worst p/n imbalance of a charge net's coupling, extracted | 0.5 fF | 0.33 | | | | | met |
| worst differential coupling of a charge pair to a pair that moves apart from it, extracted | 0.25 fF | 0.10 | | | | | met |
| planted faults (bias start-up, OTA2 tail digit, bank reset overlap, sampling clamp dropped, layout bank plate, bank top-plate lines side by side) | caught | 5 of 6 in that run; the sixth by the logic bench since 23f994e | | | | | met |

The noise bench holds every corner at 125 C, so the cold corners repeat the hot ones. The noise at the eight crossings of `signoff/crossed.toml` is 178.9 to 196.7 uV rms. All 16 gain-booster loops, both kinds of booster in both OTAs in both phases, differential and in common mode, cross 0 dB cleanly at every corner (the note on loops inside the cells). Two of them once read a return ratio of -1, because a probe source of the stability bench stayed driven into the runs after its own (design review D1).

The model (`doc/model.md`) takes every parameter from block benches that its `model` bench runs on the cells at the same corner. Settling and slew come from the stage transient, each OTA's output range from a block bench of its own, a recovery term from full-scale and over-range steps of its stage bench, and the capacitor ratios from the cell's capacitances. Its worst ramp error comes within 0.05 mV of the transistors' at every corner, and on the `steps` pattern, which no fit uses, within 0.08 mV at four corners and 0.28 mV at ff_hot, where its output range clips an over-range conversion too early (the pending row). Its SNDR is the specification's figure, its SNDR against the input frequency up to 4.998 MHz (59.6 to 60.2 dB at every corner) and its INL and DNL are records. INL and DNL at ss_hot show the same early clipping at the two ends of full scale, where the transistors' ramp has no code error. On transistors, `make sine` runs the whole circuit across zero crossings of a sine in any bin and compares each step with the model. At 1 MHz it met every step within 0.16 mV once the input network's lag was taken off (commit f5d8487, before the sampling clamp), and at 4.88 MHz it left 0.76 to 1.70 mV at tt (`doc/sine_segment.md`), which the model, with no input network, does not carry.

The routed logic (`foyfront_logic`, the sequencer and both sub-ADC logic blocks) covers 6,392 um2 of die with 3,045 um2 of cells. Its power at tt and 160 MHz is 0.72 mW from the flow's estimate with a switching activity of 0.125 on every net, beside the 2.64 mW of the analog supply, so the front end draws about 3.36 mW, and its Walden figure of merit is 431 fJ a conversion step with the worst-corner ENOB of 9.61 bits. The logic's power is over the 0.3 mW that the plan budgeted for it; no row judges it.

The CI run of facd361 took 204.8 CPU-minutes (202.9 user and 1.9 sys) and 43 minutes on 8 cores, with a second CI run beside it for part of that time, against a budget of 150. It is over the budget, and the steps bench (about 4 to 5 CPU-minutes a corner) and the model bench (about 7) are where it goes.

Other records, outside CI: the ramp over ten mismatch seeds at tt (`make mc`), which gives a worst residue error of 0.806 mV, a mean of 0.642 mV and a standard deviation of 0.111 mV over the seeds on the extracted core (`doc/mc.md`, commit 24e5e88, before the booster ports were drawn), and 0.444, 0.302 and 0.099 mV on the core's schematic (`doc/mc_schematic.md`, commit c44022a), with no seed over the 1.2 mV limit; every short bench at eight crossed corners (`make crossed`, `doc/crossed_corners.md`); the ramp with a summing-node coupling put into the schematic (`make coupling`, design review L2).

## Stage-1 core layout

The stage-1 core (`mdac1_core`) is drawn with gdstk by `layout/mdac1_core.py`, in eight hand-placed rows of transistors under the MIM array, the switch rows next to the array. Sources and drains go up and gates go down on met1 to met2 tracks in the channels between the rows, and the tracks run sideways to met3 spines at the two edges. The 16 signal units of Cs1 and the banks (22 um, as in the schematic) sit in two rows as a differential common centroid, each n unit opposite its p unit through the centre of the array, with a grounded met3 strip between every two columns, ringed by dummy units of the same size on vss, and the input pair, the fold sources and the sinks are interdigitated with dummies at the row ends. The summing nodes rise on met4 over a grounded met3 plate and have ground tracks beside them in every channel. The OTA outputs `amp1p/amp1n` and the network side `out1p/out1n` stay separate nets inside the core. So do the four booster outputs (`bopp bopn bonp bonn`) and the cascode gates that they drive (`gpp gpn gnp gnn`), each on a spine and a port of its own, joined at the top level, so that a bench can open the booster loops.

The array is centred on the ratios that set the gains. A linear gradient moves each ratio on the p side one way and on the n side the other, so the differential ratios keep their values. The columns pair up in rings of equal distance from the centre. Both banks' f units share one ring and both banks' d units another, so a gradient that depends on the distance alone leaves the two banks alike, and each Cs1 half has one unit in the inner and one in the outer ring (the note on the array's centroid, and `make gradient` in `doc/gradient.md`).

Every charge net must see the same neighbours as its mirror, because an unbalanced coupling to a moving net leaves a differential charge on the network. That is not enough on its own: a bank's top plate that sees more of the other bank's n plate than of its p plate takes a share of whatever the other bank does, and the mirror comparison misses it. So every charge pair must also see every pair that moves apart from it alike on p and n. The charge nets are the two pairs of summing nodes (`s1`, `s2`), the Cs1 bottom plates and the bank top plates. Each has a ground spine and a ground track on both sides, with its mirror next in line and three ground tracks before the next pair whose coupling counts, and a track runs exactly as far as its mirror's. Every array line runs the full width and starts from its mirror's spine. In the summing-node row no bank top plate meets the other bank's bottom plates, and the input switches read the same from either end with p and n swapped. Where the edges of two switch groups would not be mirrored, a 4 um guard gap without a tap tie parts them. The stubs of the nearer track of a pair run on as far as the mirror's track, so both cross the same tracks. The notes on charge-net balance and on the crossed coupling between the banks give the steps.

The stage-1 output is kept short because its wiring loads the stage-1 loop. The bank switches sit at the left ends of the switch rows, next to the spines of `out1` and the bank bottom plates, which run beside the summing-node spines at a wider pitch. Everything on `amp1` (both cascodes, the CMFB switches and capacitors) sits at the right ends of its rows, next to a short right bus of its own, so the n cascodes share the row of the output switches. In every channel the output tracks come in a fixed order with an empty track after each, and `out1` and `amp1` lie between the tracks of the two banks.

![stage-1 core layout](doc/layout.png)

The figures come from `signoff run signoff/mdac1_core.toml` and `signoff extract signoff/mdac1_core.toml mdac1_core` on commit 4ec1897, whose layout is the one drawn now. The capacitances are sums over the wiring capacitors of the extracted netlist, and the figures before the array was redrawn are those of commit a6e9988.

| item | result |
|---|---|
| DRC, KLayout and Magic | no violation |
| LVS | 221 devices and 56 ports match |
| planted faults (a bank unit on the wrong bottom net; the two banks' top-plate lines side by side) | caught by LVS and by `differential_coupling` (30.7 fF) |
| bounding box | 332.3 x 403.3 um, 134,017 um2 (126,041 um2 before) |
| wiring capacitance | 11.72 pF (10.78 pF before) |
| one side of the stage-1 output to other nets, bank A in stage 1 | 398 fF (p), 428 fF (n) (355 and 390 fF before) |
| the same, bank B in stage 1 | 383 fF (p), 430 fF (n) (362 and 406 fF before) |
| one side of the stage-1 output to the other side | 28 fF (bank A), 28 fF (bank B) |
| summing node to its own output (`s1p` to `out1p` or `amp1p`) | no capacitor extracted |
| summing node to the bottom plates of one bank on its own side | 0.06 to 0.14 fF |
| worst p/n difference in the coupling of a charge net (`pn_imbalance_ff`) | 0.33 fF (`s1p` and `s1n` to vss, 324.37 and 324.04 fF) |
| worst differential coupling of a charge pair to a pair that moves apart from it (`differential_coupling_ff`) | 0.10 fF (bank B's top plates to bank A's f plates), 2.50 fF before |
| controls to `s2p` and to `s2n` | 1.83 fF each, all from the gates of their own switches |
| summing node to ground | 324 fF on each side (293 fF before) |
| stage-1 phase margin on the extracted core (`core_loop`) | 78.2 to 82.7 degrees over the five corners in the CI run of commit facd361, with the OTA1 bias of 15 uA (79.1 to 83.1 at 10 uA, commit 4ec1897) |

The rows `summing_node_coupling`, `charge_net_balance` and `differential_coupling` of `signoff/mdac1_core.toml` read these three figures from the extracted netlist with `python3 -m foyfront.extracted`, once, because no corner changes them.

One side of the stage-1 output is `amp1`, `out1` and the two bottom plates of the bank in stage 1 on that side. Its figure leaves out the capacitor that Magic adds between met4 and met3 across each MIM unit (about 43 fF on a 22 um unit), which sits in parallel with the bank's own units and moves absolute values such as the feedback factor but not the ratios. In the core of commit a6e9988, before the array was redrawn, 132 fF of the p side of bank A went to ground (95 fF of it on the two bottom-plate nets), 27 fF ran from `amp1p` to the cascodes' source `fp`, 25 fF to the middle of the autozero switch and 43 fF to the bottom plates of bank B. The note on the stage-1 output wiring gives the steps. The ground beside the charge nets added 21 to 29 fF to each side, 27 to 30 fF to each summing node and 85 to 88 fF to each of `s2p` and `s2n`, against commit f672826. The first layout of the core, at commit b4b0f86 with 19.2 um units, gave 408 to 481 fF per side and 36 to 40 fF across the sides, and the same layout scaled to the current schematic (commit 45faf02) gave 441 to 516 fF and 49 to 52 fF, where the estimated wire loads of the schematic gave 70 fF. Magic extracts each finger as a transistor, so the extracted core holds 965 transistors against 221 devices in the schematic. The whole circuit simulates the extracted core, with its parallel fingers joined into 204 devices (`make extract`).

## Running it

The project needs these tools on the machine: `signoff` (the sign-off command; only its verdict SIGNOFF PASS is signed off), ngspice 45 with d_cosim, Icarus Verilog 13, OpenROAD with Yosys and OpenROAD-flow-scripts (in `$FLOW_HOME`), GNU make and Python 3 with numpy, scipy, gdstk, matplotlib and pytest. The SKY130 kit is read from `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make typ RAMP=64` | the whole front end on transistors at tt, converting a 64-step full-scale ramp; prints each step's digits and residue error |
| `make test` | the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make corners`, `make mc` | the ramp at the five corners, and at tt over ten mismatch seeds with its statistics in `doc/mc.md` |
| `make crossed` | every short bench at the crossed corners of `signoff/crossed.toml` |
| `make sine BIN=409` | the whole front end across zero crossings of a -1 dBFS sine in bin `BIN` of 4096 at every corner (`SINE_CORNERS`), each step against the model at the same input once the input lag is taken off |
| `make gradient` | the ramp at tt with the MIM units sized by a linear and a bowl-shaped gradient, by their places in the array, for the present array and that of commit f5d8487, into `doc/gradient.md` |
| `make coupling` | the ramp with 5 fF from each stage-1 summing node to its own output, on a patched copy |
| `make model` | builds the real-number model and its bench into `build/model/` |
| `make sequencer` | the logic's reset test, then the self-checking bench around the model, in Icarus |
| `make flow` | the logic through the stock OpenROAD flow (sky130hd, 160 MHz, slow and fast corners with a 5% derate) in `build/flow/` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `make signoff` runs |
| `make layout` | draws the stage-1 core into `build/layout/mdac1_core.gds` |
| `make extract` | Magic's extraction of the core through `signoff extract`, with its parallel fingers joined for the whole-circuit runs |
| `make plot` | redraws `doc/layout.png` from that GDS |

The Makefile installs the Python packages of `requirements.txt` on first use. `.ci/run` installs the Debian packages that a Makefile cannot and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit file per block; `foyfront.spice` is the top level |
| `rtl/` | the sequencer and the sub-ADC digit logic in SystemVerilog, their d_cosim container and the named-port top of the flow |
| `model/` | the real-number SystemVerilog model of the front end, one block a file |
| `flow/` | the flow script, its configuration, constraints and corner reports |
| `layout/` | the gdstk script of the stage-1 core and its device primitives |
| `benches/` | ngspice decks run by `signoff`, the model's block benches (`benches/model/`), the logic's reset test and its self-checking bench |
| `python/foyfront/` | raw-file reader, ramp analysis, mismatch statistics, the readers of the extracted core (couplings, finger joining), the model bench (block-bench figures, spectrum, linearity), the flow-report reader and the datasheet |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the inputs that they read (`cases/`) and the planted faults |
| `doc/` | datasheet and its plots, the model's description, design review, notes on design failures, the mismatch and crossed-corner records, and the layout picture |
