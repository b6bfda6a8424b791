# Comparator hysteresis of 10 mV

The sub-ADC threshold depended on the previous decision: the high comparator fired at +140 mV after a 1 and needed +150 mV after a 0. The SR latch's gates loaded the two StrongARM outputs differently depending on the state it held.

Fix: equal small inverters (0.5/1) buffer both StrongARM outputs before a NOR latch. The threshold is now within 0.2 mV of 150 mV at tt, whatever the previous decision.

Figures: scratch threshold sweeps of the sub-ADC at tt (not committed), and the `subadc` bench in the sign-off run of commit f39dae4.
