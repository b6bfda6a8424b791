# Ramp run time over its budget

The plan budgets the 64-step ramp at 15 minutes on one thread at tt. A 9-step ramp (1.58 us of the whole circuit, about 560 MOS devices with the drivers) took about 7.5 minutes at tt, so the 64-step ramp (7.06 us) takes about 30 minutes. A profile of a 330 ns run showed about 6 time points a nanosecond while converting and 3.4 Newton iterations a point, with matrix loads taking two thirds of the time. KLU cut the factor time from 15.7 s to 4.7 s in that run and is used in the whole-circuit decks; Gear integration and a coarser maximum step changed the run time by less than 10%.

Not fixed yet. The next steps are the ones the plan names: fewer driver stages (the 17 driver chains hold 170 devices), and fewer forced time points from the bridges and clock edges.
