# Sine segment compared at the input that Cs1 held

To compare the model with the transistors on a sine without fitting a lag, we first read the input that each conversion took from the Cs1 bottom plates at the fall of `be_sample` (which falls with the release of the summing node), and gave the model those values. In bin 409 at tt the transistors then came out up to 9.6 mV off the ideal residue of the held input, most where the sine crosses zero and 0.3 to 0.5 mV at its peaks, against 0.4 mV or less for the model. The error has the sign of an input taken about 3.5 ns before the bottom plates' value. The charge frozen at the release is not the bottom plates' alone: OTA1 follows a moving input in unity feedback with a lag of its own, so the summing node is off its rest by that lag times the input's slope when it is released, and that goes into the charge too.

Fix: the segment compares the model with the transistors at the inputs that the table reads, with the whole lag (input network and OTA1's tracking) taken off as a delay of the sine, fitted over the segment or given. The bottom plates are no longer saved.

Figures: `signoff sim benches/records.toml sine_segment --corner tt --samples 0 --at bin=409` with the bottom plates saved (commit 704f85c), and the comparison with the model parameters of `signoff sim signoff/foyfront.toml model --corner tt` on commit 6984ef7.
