# Noise over the limit at the fast corners

Attempt 1. With the first OTAs (fold sources at 0.75 times the tail) the `noise` bench gave 177 uV rms at tt and 125 C. Those OTAs latched under large steps, and the fix ran the fold sources at 1.2 times the tail, so the fold devices' gm is now 1.28 times the input pair's and the sinks' 0.88 times. The noise factor is then about 3 against the 2 of the budget, and the bench gives 226.6 uV rms at tt, 216.6 at ss and 237.4 at ff (low MIM), all at 125 C, against the specification's 230.

Not fixed yet. The terms are even: sampling on Cs1 133, stage-1 amplify 130, stage-2 storage 99 and stage-2 amplify 110 uV rms at ff_hot. The next attempts are longer fold and sink devices at the same current (lower gm for the same headroom), and a larger input-pair gm/Id.

Figures: the `noise` bench through `signoff sim` at tt before the OTA change, and in the sign-off run of commit f39dae4 after it.

Attempt 2, on the bench. The bench had been built from copies of stage 1 and stage 2 (a `tg_xl` autozero, a lumped 70 fF output load, CMFB levels set by a controlled source). It now holds `mdac1_core` and `mdac2` themselves in each phase, with the stage-2 comparators and the back end as loads, and its operating point comes from a power-up transient. With the circuit unchanged it gives 213.6 uV rms at tt, 202.2 at ss and 224.6 at ff, all at 125 C, so the row is met. The terms at ff are sampling on Cs1 118.1, stage-1 amplify 125.7, stage-2 storage 94.8 and stage-2 amplify 108.3 uV rms. The sampling term moved most (from 133), and we did not split the difference between copy and cell further. The margin is 2.3%, so the longer fold and sink devices are still worth a try.

Figures: the `noise` bench through `signoff sim` at 125 C, at tt and ff_hot before the rebuild (commit bd3e7db, as the bench then stood) and at tt, ss_hot, ff_cold and ff_hot after it.
