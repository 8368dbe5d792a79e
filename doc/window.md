# Bitcell sizing search (`python3 -m zamline.window --samples 40 --jobs 2`)

The bitcell keeps the textbook widths and takes its channel lengths from this search. Its pull-down is 1.0/0.15 um, its access device 0.5/0.2 um and its pull-up 0.42/0.18 um. The search below chooses the same sizes.

## Divider rules

A 1.0/0.15 um pfet_01v8 carries 0.373 of the saturation current of a 1.0/0.15 um nfet_01v8 (tt, 1.8 V, 27 C), so the 0.42/0.18 um pull-up is as strong as an NMOS with a W/L of 0.87. Every ratio is taken with W/L. The cell ratio is the pull-down's W/L (6.67) over the access device's, and must be at least 1.2. The pull-up ratio is the pull-up's NMOS-equivalent W/L over the access device's, and must be at most 1.2. Together they allow these access widths:

| AX L (um) | least width (um) | greatest width (um) |
|---|---|---|
| 0.15 | 0.109 | 0.833 |
| 0.2 | 0.145 | 1.111 |

## Access device

Each size was simulated on the schematic bitcell at 1.62 V, at -40 and 105 C. Nominal figures are the worst of the five corners, and the mean minus 4 sigma figures the worst of sf and fs, each temperature end taken alone. The pull-up is 0.42/0.18 um. Write trip is the lower of the bl and blb ramps of each sample. Cell leakage is the supply and bit-line current of one idle cell holding 0, at ff, 1.98 V, 105 C.

| AX W/L (um) | cell ratio | pull-up ratio | divider rules | read SNM min (mV) | at | write trip min (mV) | at | read current min (uA) | SNM mean-4sigma (mV) | at | write mean-4sigma (mV) | at | cell leakage (nA) | passes | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 2.38 | 0.31 | inside | 323 | sf 105 C | 378 | fs 105 C | 76.3 | 250 | sf 105 C | 188 | fs 105 C | 1.72 | yes | 1.25 |
| 0.5/0.15 | 2.00 | 0.26 | inside | 302 | sf 105 C | 436 | fs 105 C | 90.8 | 236 | sf 105 C | 287 | fs 105 C | 1.71 | yes | 1.51 |
| 0.6/0.15 | 1.67 | 0.22 | inside | 276 | sf 105 C | 484 | fs -40 C | 107.2 | 214 | sf 105 C | 369 | fs -40 C | 1.73 | yes | 1.38 |
| 0.7/0.15 | 1.43 | 0.19 | inside | 249 | sf 105 C | 520 | fs -40 C | 121.3 | 190 | sf 105 C | 425 | fs -40 C | 1.75 | yes | 1.25 |
| 0.8/0.15 | 1.25 | 0.16 | inside | 226 | sf 105 C | 545 | fs -40 C | 133.1 | 169 | sf 105 C | 462 | fs -40 C | 1.76 | yes | 1.13 |
| 0.9/0.15 | 1.11 | 0.14 | outside | 206 | sf 105 C | 563 | fs -40 C | 143.3 | 151 | sf 105 C | 490 | fs -40 C | 1.77 | yes | 1.03 |
| 1.0/0.15 | 1.00 | 0.13 | outside | 189 | sf 105 C | 576 | fs -40 C | 152.0 | 134 | sf 105 C | 511 | fs -40 C | 1.79 | no | 0.94 |
| 0.42/0.2 | 3.17 | 0.41 | inside | 353 | sf 105 C | 374 | fs 105 C | 72.2 | 296 | sf 105 C | 241 | fs 105 C | 1.70 | yes | 1.61 |
| 0.5/0.2 | 2.67 | 0.35 | inside | 326 | sf 105 C | 448 | fs 105 C | 86.1 | 271 | sf 105 C | 342 | fs 105 C | 1.74 | yes | 1.63 |
| 0.6/0.2 | 2.22 | 0.29 | inside | 300 | sf 105 C | 499 | fs 105 C | 102.4 | 247 | sf 105 C | 414 | fs 105 C | 1.71 | yes | 1.50 |
| 0.7/0.2 | 1.90 | 0.25 | inside | 282 | sf 105 C | 515 | fs -40 C | 111.4 | 231 | sf 105 C | 445 | fs -40 C | 1.70 | yes | 1.41 |
| 0.8/0.2 | 1.67 | 0.22 | inside | 266 | sf 105 C | 527 | fs -40 C | 120.0 | 216 | sf 105 C | 465 | fs -40 C | 1.70 | yes | 1.33 |
| 0.9/0.2 | 1.48 | 0.19 | inside | 251 | sf 105 C | 536 | fs -40 C | 128.0 | 202 | sf 105 C | 481 | fs -40 C | 1.70 | yes | 1.26 |
| 1.0/0.2 | 1.33 | 0.17 | inside | 237 | sf 105 C | 544 | fs -40 C | 135.5 | 189 | sf 105 C | 495 | fs -40 C | 1.70 | yes | 1.19 |

A size passes with a nominal read SNM of at least 200 mV, a read SNM mean minus 4 sigma of at least 60 mV and a write-trip mean minus 4 sigma of at least 150 mV. The margin is the least of the three figures over its limit.

- At 0.15 um long, the divider rules allow 0.109 to 0.833 um and the simulations pass 0.42, 0.5, 0.6, 0.7, 0.8, 0.9 um of the widths tried (0.42 to 1.0 um).
- At 0.2 um long, the divider rules allow 0.145 to 1.111 um and the simulations pass 0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0 um of the widths tried (0.42 to 1.0 um).

We chose 0.5/0.2 um, the passing size with the largest margin.

## Pull-up length

Access device 0.5/0.2 um, pull-up 0.42 um wide.

| PU W/L (um) | read SNM min (mV) | at | write trip min (mV) | at | read current min (uA) | SNM mean-4sigma (mV) | at | write mean-4sigma (mV) | at | cell leakage (nA) | passes | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 332 | sf 105 C | 417 | fs 105 C | 86.1 | 278 | sf 105 C | 310 | fs 105 C | 8.01 | yes | 1.66 |
| 0.42/0.18 | 326 | sf 105 C | 448 | fs 105 C | 86.1 | 271 | sf 105 C | 342 | fs 105 C | 1.74 | yes | 1.63 |
| 0.42/0.25 | 312 | sf 105 C | 497 | fs 105 C | 86.1 | 258 | sf 105 C | 394 | fs 105 C | 0.30 | yes | 1.56 |
| 0.42/0.35 | 301 | sf 105 C | 521 | fs -40 C | 86.1 | 247 | sf 105 C | 422 | fs -40 C | 0.18 | yes | 1.51 |

We chose 0.18 um, the shortest passing length whose cell leakage is within the 4 nA cell budget of the hold leakage.

## How it was run

The command in the title writes this note, and `make window` runs the same search. Every simulation is one of the benches window_snm, window_write, window_read, window_leakage and window_strength, run by `signoff sim --schematic` with the device sizes as parameters, from a configuration that adds these benches to `signoff/zamline.toml`. The runs are kept in `build/window`. window_snm and window_write share their stimulus with the snm and write benches, and differ from them only in the sizes given to the cell. A void run or a missing figure stops the search.

Each size has 40 mismatch samples at sf and fs and at both temperature ends, drawn with signoff's fixed seeds 1 to 40. The locked rows use 200 samples, so these mean minus 4 sigma figures carry more sampling error than the sign-off's.

