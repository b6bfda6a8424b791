# Bank alternation read on the plates at zero residue

The ramp analysis first named the unfolded bank as the one whose f and d plates carried the most differential voltage when the back end samples. On a 3-step ramp (`make typ RAMP=3`), whose middle step is 0 V, it refused the run with "the bank plates do not show which bank is in stage 2": at zero residue and D2 = 0 both banks' plates sit at the common mode, and the voltage across them says nothing about where they are connected.

The unfolded bank's f plates are on the stage-2 outputs through closed switches, so they follow `resp` and `resn` within microvolts, while the other bank's f plates are on `out1` with OTA1 in unity feedback. The analysis now takes the bank whose f plates lie nearest the stage-2 outputs, and refuses a step only where the nearer bank is not ten times nearer than the other. The d plates are no longer saved.

Figures: the 3-step ramp at tt through `signoff sim` on the extracted core, read again by `python3 -m foyfront.ramp` from its raw file; tests in `tests/test_ramp.py`.
