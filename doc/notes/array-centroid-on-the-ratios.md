# The MIM array centred on the ratios

The gains of the front end are set by ratios of MIM units: Cs1/Cf for the residue (4 nominal), Cd/Cf for the DAC2 weight (1), and the a half of Cs1 against the whole for the DAC1 weight (1/2). Each bank has one f and one d unit a side, and Cs1 has two units of each half a side. Up to commit f5d8487 the array was centred on f and d together, which only sets the swing at out1. Every f unit sat in the lower row and every d unit in the upper one, and bank A's f units sat in columns 1 and 6 against bank B's in 3 and 4. A gradient of 0.1% a row then moved Cd/Cf by 0.1% and Cs1/Cf by half that, and a gradient that grows with the distance from the centre made the two banks' gains differ, which repeats every other conversion and makes a spur at fs/2 - fin. The mismatch runs draw each unit's error at random and cannot show either.

Since commit 58f8364 the array is a differential common centroid. Every n unit sits opposite its p unit through the centre of the array, so a linear gradient moves each ratio on the p side one way and on the n side the other, and the differential ratio keeps its value. With one f and one d unit a side and bank, no arrangement centres d against f on one side alone, and we do not try.

The columns pair up in rings of equal distance from the centre (0 and 7, 1 and 6, 2 and 5, 3 and 4). Both banks' f units share ring 1 and 6 and both banks' d units ring 2 and 5, so any gradient that depends on the distance alone leaves the two banks alike. Each Cs1 half has one unit in the inner ring and one in the outer ring, which keeps the two halves alike and puts the mean squared distance of Cs1 (6.5 pitches squared) on that of f, so a bowl of that shape leaves Cs1/Cf as it is. It still moves Cd/Cf, by 4 pitches squared times its step, in both banks alike.

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| upper row | hbp | B fp | B dp | hap | hbn | A dn | A fn | han |
| lower row | hap | A fp | A dp | hbp | han | B dn | B fn | hbn |

The p units fill the left half and the n units the right half. Dummy units ring the array as before, and a ground strip between every two columns takes the coupling of side-by-side plates (the note on crossed coupling between the banks).

`make gradient` applies a linear gradient (0.1% a row and 0.1% a column) and a bowl (0.1% times the squared distance from the centre in row and column pitches) to the units of a copy of the extracted core, by their places in the array, and runs the 20-step ramp at tt on it, for the array of commit f5d8487 and for the present one. It fits each bank's residue error with a gain and a DAC2 step and writes the record to `doc/gradient.md`.

In the record of commit 2ee260b, the linear gradient moved the old array's DAC2 step by -71 uV and its residue gain by 480 ppm, in both banks alike, and moved the new array's by less than 1 uV and 5 ppm. The bowl made the old array's two banks differ in gain by 5690 ppm more than without it and in DAC2 step by 855 uV, for a worst residue error of 1.90 mV and 4 code errors. It moved the new array's difference between the banks by 1 ppm and left its residue gain alone, but moved its DAC2 step by 570 uV in both banks, as the rings of f and d units predict, for a worst residue error of 0.62 mV. Of the ways to share the four rings out, this one leaves the smallest errors under such a bowl. Moving f and d one ring inwards (f in columns 2 and 5, d in 3 and 4) would halve the DAC2 error but move Cs1/Cf by 7 pitches squared times the step.

Without a gradient the banks' residue gains differ by -232 ppm on the present core and -1162 ppm on the core of commit f5d8487, and their DAC2 steps by 36 and 1 uV. The units are all alike in these runs, so the differences come from elsewhere in the extracted core or the circuit, and we have not traced them.
