# Crossed corners

The locked corners move process, passives, supply and temperature together (ss with slow passives at 1.71 V, ff with fast passives at 1.89 V). The specification's ranges also allow them to cross, so each block's shortest bench was run once at eight crossings, outside CI, with `make crossed`. The corners are defined in `signoff/crossed.toml`; "low" passives are the kit's fast resistors and capacitors, with the least MIM capacitance.

| corner | process | vdd | temp | passives |
|---|---|---|---|---|
| ss_lowrc_cold | ss | 1.71 | -40 | low |
| ss_lowrc_hot | ss | 1.71 | 125 | low |
| ff_lowv_hot | ff | 1.71 | 125 | low |
| ff_highrc_cold | ff | 1.89 | -40 | high |
| sf_lowrc_hot | sf | 1.71 | 125 | low |
| sf_highrc_cold | sf | 1.89 | -40 | high |
| fs_lowrc_hot | fs | 1.71 | 125 | low |
| fs_highrc_cold | fs | 1.89 | -40 | high |

## Results

Every block works at every crossing and meets each row that the locked corners hold it to. The noise bench runs at 125 C at every corner, as the noise row does.

| corner | start-up (us) | worst switch RC (ns) | precharge RC (ns) | threshold error (mV) | pm1 | pm1 unity | pm2 | pm2 unity | CM pm1 | CM pm2 | noise (uV rms) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_lowrc_cold | 0.135 | 0.905 | 4.30 | 0.17 | 80.8 | 81.9 | 87.3 | 91.8 | 99.6 | 97.9 | 197.6 |
| ss_lowrc_hot | 0.012 | 0.674 | 3.03 | 0.17 | 79.1 | 79.2 | 85.6 | 86.4 | 100.0 | 96.7 | 197.6 |
| ff_lowv_hot | 0.000 | 0.490 | 2.07 | 0.17 | 78.7 | 78.1 | 84.7 | 83.6 | 99.7 | 94.7 | 198.8 |
| ff_highrc_cold | 0.013 | 0.347 | 1.49 | 2.67 | 82.2 | 81.8 | 86.5 | 86.0 | 95.4 | 91.3 | 184.0 |
| sf_lowrc_hot | 0.000 | 0.627 | 2.69 | 0.17 | 79.2 | 79.0 | 85.3 | 86.0 | 99.9 | 95.3 | 196.0 |
| sf_highrc_cold | 0.072 | 0.515 | 2.27 | 0.17 | 82.6 | 82.5 | 87.2 | 87.9 | 95.8 | 91.7 | 182.2 |
| fs_lowrc_hot | 0.000 | 0.530 | 2.33 | 0.17 | 78.6 | 78.2 | 85.1 | 83.9 | 99.7 | 96.2 | 199.2 |
| fs_highrc_cold | 0.000 | 0.373 | 1.69 | 0.17 | 82.4 | 82.2 | 86.6 | 86.3 | 95.1 | 92.2 | 187.4 |
| limit | 5 | 1 | 20 | 50 | 55 | 55 | 55 | 55 | 55 | 55 | 230 |

Margins are in degrees. The stage-1 core is the extracted layout in the stability and noise benches. The common-mode margins are the estimates described in the note on loops inside the cells, and the booster loops are not measured (no port of the cells opens them).

## What failed at a crossing

On the first circuit (commit bd3e7db), the noise bench gave 244.5 uV rms at fs and 239.8 at ss with low passives, both at 125 C, against the 230 of the specification: the least MIM capacitance raises every kT/C-like term. The 22 um units with both OTAs scaled (the note on noise over the limit, attempt 3) and the noise bench rebuilt from the cells bring these to 199.2 and 197.6. The case is kept as the row `noise_crossed` of `signoff/crossed.toml`, which CI runs at all eight crossings. Nothing else failed.

Figures: `make crossed` started on commit c44022a gave start-up, switch, threshold and noise figures; its noise runs read the extraction of the balanced core layout (commit 9efb5d6), which was built while the sweep ran. The stability figures were run again through `signoff sim benches/crossings.toml` on commit dcb96be, so that all of them use that extraction.
