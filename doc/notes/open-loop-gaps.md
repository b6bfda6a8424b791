# OTAs running open loop between phases

As first timed, OTA1 had no feedback from tick 15, when bank X leaves, to tick 16, when its autozero closes, and OTA2 had none from tick 7, when bank Y leaves, to tick 8. With 80 dB of gain each ran into its rails in that tick. At ss_cold the next sampling phase did not recover fully, and a network transient of both stages showed 29 mV of stage-1 residue error after a full-scale conversion.

Fix: the stage-1 autozero now closes at tick 15, when bank X's bottom plates leave (its top plate has been free since 14.5, so the bank's charge is already frozen). The stage-2 autozero and summing-node reset close at tick 7.5, half a tick after bank Y leaves and a tick after the back end has sampled. The autozero and reset still open at 6.5, 14.5 and 15, so the sampled charges are taken as in the timing plan.

Figures: a scratch network transient of both MDACs at ss_cold with clocked control sources (not committed).
