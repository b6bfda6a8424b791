# Back-end switch charge on the residue

With the ramp bench's back end first modelled as a 12/24 transmission gate onto 0.25 pF to ground, every residue read 19% large: stage 2's output was right to 0.2 mV (239.8 mV against 240), but the held value was 285.6 mV. The gate's channel charge depends on the signal, and on a 0.25 pF capacitor the two devices together inject about 53 fF times the signal.

Fix: the bench's back end is bottom-plate sampled, as a pipeline back end is. The bottom plates leave `vcm` through a small lvt switch at the fall of `be_sample`, the top plates leave the residue two gate delays later, and the residue is read across each capacitor 0.3 ns before the fall of `be_sample`, the charge the back end takes. After the fall the top switches' charge lands on the floating plates and moves them by up to 0.3 V; that belongs to the back end and is not counted.

Figures: a 5-step and a 9-step `ramp` at tt through `signoff sim` while designing, and the sign-off run of commit f39dae4 for the corners.
