# Switches over 1 ns at ss and -40 C

The first transmission-gate sizes missed the 1 ns limit on on-resistance times driven capacitance at ss_cold, where the lvt gates are worst near 0.96 V: `tg_m` at 10/20 gave 1.07 ns on 1.5 pF, `tg_s` on the bank resets 1.09 to 2.17 ns, and `tg_l` on the stage-1 autozero 1.13 ns on the 3.2 pF summing node.

Fix: `tg_m` grew to 12/24, a `tg_xl` of 28/56 was added for the stage-1 autozero, and the bank resets moved from `tg_s` to `tg_m`. The worst figure of the `switches` bench is now 0.89 ns at ss_cold. The bank and reset switches on 1.5 pF keep only 11% margin.

Figures: the `switches` bench at ss_cold while designing, and in the sign-off run of commit f39dae4.
