# Bias start-up stalled at ss and -40 C

The first start-up device sat between `pbias` and `nbias`, so the path that kicks the beta multiplier needed three thresholds in series, about 2.3 V at ss_cold. In a supply sweep the core stayed off up to 1.55 V.

Fix: the start-up device's source goes to ground, which leaves one PMOS threshold plus the start-up gate drive. The core now starts by 1.21 V at every corner, and the `startup` bench settles in 0.14 us or less.

A DC sweep does not catch a missing start-up: ngspice found the operating point even with the start-up removed. Only the supply ramps of the `startup` bench show it, which is why that bench carries the planted start-up fault.

Figures: scratch supply sweeps of the bias block at each corner (not committed), and the `startup` bench in the sign-off run of commit f39dae4.
