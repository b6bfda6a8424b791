# Stage-1 gain error set by the autozero drivers

When the phase drivers were rebuilt, the first version gave the tee autozero switch strong inverters with 0.1 to 0.18 ns edges, and the residue error of the 3-step ramp at tt doubled, from -0.074 and +0.086 mV to -0.172 and +0.181 mV at the -400 and +400 mV steps. The step at 0 V did not move, so this is a gain error. It was already there at the stage-1 output at the end of amplification (200.29 mV against 200.10 mV with the old drivers at the +400 mV step), and the summing node held 0.09 mV of differential error right after the tee opened.

The tee's nfets (on `phi1e`) and pfets (on `phi1eb`) leave charge on the summing node as they turn off, and the error follows how their turn-off is balanced. We measured these at tt, 3-step ramp, errors at -400, 0 and +400 mV:

| drivers of `phi1e` / `phi1eb` | errors (mV) |
|---|---|
| old `drv_l` chains, 6/12 output stages | -0.074, 0.007, 0.086 |
| small stage then 14/28 / 28/56 | -0.172, 0.008, 0.181 |
| small stage then 6/12 / 6/12 | -0.106, 0.007, 0.117 |
| small stage then 6/12 / 9/18 | -0.158, 0.007, 0.168 |
| small stage then 4/8 / 6/12 | -0.060, 0.008, 0.071 |
| one inverter each, 6/12 / 6/12 | 0.027, 0.007, -0.018 |
| one inverter each, 6/12 / 8/16 | -0.020, 0.007, 0.031 |

The balance moves with the corner. With 6/12 on both, the errors were -0.022 and 0.042 mV at ss_hot but 0.118 and -0.116 mV at ff_cold.

Fix: `phi1eb` gets an 8/16 inverter and `phi1e` a 6/12 one. Their edges are at most 0.33 ns at every corner, and the two cross within 55 ps as the switch opens. The worst error of the 3-step ramp at each corner, against the drivers of commit 3334101:

| corner | old drivers (mV) | new drivers (mV) |
|---|---|---|
| tt | 0.086 | 0.031 |
| ss_cold | 0.153 | 0.133 |
| ss_hot | 0.098 | 0.063 |
| ff_cold | 0.053 | 0.042 |
| ff_hot | 0.076 | 0.093 |

Over the 64-step ramp the worst error is 0.078 mV at tt against 0.094 mV with the old drivers, 0.141 against 0.178 mV at ff_cold, but about 0.02 mV more at ss_cold and ss_hot (0.198 and 0.191 mV). The balance will move again with the extracted core, so the ramp on the drawn core must be checked at every corner before these sizes are taken as final.

Figures: 3-step copies of the `ramp` deck run while designing (not committed), with the corners set as in the locked corner list.
