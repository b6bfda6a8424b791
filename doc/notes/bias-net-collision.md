# OTA2 biased by a sequencer output

The first whole-circuit runs lost stage 2: in reset OTA2 had both cascodes off and its boosters railed, and after reset its outputs went to the rails. The top-level netlist named the bridge output for the bank-B stage-2 control `ib2`, which was also the bias net from the bias block to OTA2, so the sequencer drove OTA2's bias pin between 0 and 1.8 V.

Fix: every logic-side net of the top level carries the `seq_` prefix. With OTA2 biased, the residue common mode holds at 0.90 V within 10 mV at tt.

Figures: an 800 ns copy of the `ramp` deck with internal nodes saved, at tt, run while designing (not committed).
