# Output-range bench that read the OTAs before they had recovered

The ranges bench walks each OTA's output across its swing with its own loop closed, by a source between the output and its network, and reads the OTA's input at the end of each level. The first walk went from zero up to 1.7 V, back to zero, and down to -1.7 V, each level held 100 ns. At ss_cold the level back at zero still read 1.0 mV at OTA1's input, where the walk up read 0.6 uV, because an OTA driven to the top of its swing takes longer than 100 ns to come back. Taken as the start of the walk down, that point made the first step's gain 276 instead of 8900, and the range of that side would have come from a gain 30 times too small.

A faster power-up was tried to save time: the bench's timer at 5 V/us in place of 1 V/us. The stage copies then did not reach their phases cleanly, OTA1's input sat 20 to 125 mV off through the walk, and no range could be read. The timer is back at 1 V/us.

Fix: the walk goes from the top straight to -0.3 V, held 300 ns, and the side below zero takes the first reading of the walk (zero, after power-up) as its start. The transient runs with a 5 ns step limit, since every level is read once the loop has settled, which brought the bench from 103 s to 29 s at ss_cold.

Figures: the ranges deck through a scratch copy of the model bench's run folder at ss_cold on commit f5d8487 (`blocks.simulate` on the deck with that folder's header and cells).
