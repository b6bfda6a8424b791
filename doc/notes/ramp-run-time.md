# Ramp run time over its budget

The plan budgets the 64-step ramp at 15 minutes on one thread at tt. In the sign-off run of commit f39dae4, with eight ramps side by side on eight cores, each 64-step ramp (7.06 us of the whole circuit, about 560 MOS devices with the drivers) took 22 to 24 minutes, 23 at tt. A profile of a 330 ns run showed about 6 time points a nanosecond while converting and 3.4 Newton iterations a point, with matrix loads taking two thirds of the time. KLU cut the factor time from 15.7 s to 4.7 s in that run and is used in the whole-circuit decks; Gear integration and a coarser maximum step changed the run time by less than 10%.

Not fixed yet. The next steps are the ones the plan names: fewer driver stages (the 17 driver chains hold 170 devices), and fewer forced time points from the bridges and clock edges.

Figures: the sign-off run of commit f39dae4, and a 330 ns copy of the `ramp` deck at tt with `rusage all`, run while designing.
