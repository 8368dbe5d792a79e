# Bitcell sizing search

Made by `python3 -m zamline.window --samples 40` (`make window`), on the schematic bitcell at 1.62 V, -40 and 105 C, with the pull-down at 1.0/0.15 um and the pull-up 0.42 um wide.

A 1 um pfet_01v8 carries 0.386 of a 1 um nfet_01v8's saturation current at tt, 1.8 V, so the pull-up's NMOS-equivalent width is 0.162 um. A cell ratio of at least 1.2 and a pull-up ratio of at most 1.2 give the divider window, an access width from 0.135 to 0.833 um.

## Access device

Pull-up length 0.15 um.

| AX W/L (um) | cell ratio | divider rules | read SNM min (mV) | at | write trip min (mV) | at | read current min (uA) | SNM mean-4sigma (mV) | at | write mean-4sigma (mV) | at | cell leakage (nA) | passes | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | 2.38 | inside | 330 | sf 105 C | 346 | fs 105 C | 76.5 | 256 | sf 105 C | 142 | fs 105 C | 8.00 | no | 0.95 |
| 0.42/0.2 | 2.38 | inside | 360 | sf 105 C | 337 | fs 105 C | 72.3 | 303 | sf 105 C | 191 | fs 105 C | 7.98 | yes | 1.27 |
| 0.5/0.15 | 2.00 | inside | 309 | sf 105 C | 408 | fs 105 C | 91.0 | 242 | sf 105 C | 247 | fs 105 C | 7.99 | yes | 1.55 |
| 0.5/0.2 | 2.00 | inside | 332 | sf 105 C | 417 | fs 105 C | 86.2 | 278 | sf 105 C | 299 | fs 105 C | 8.01 | yes | 1.66 |
| 0.6/0.15 | 1.67 | inside | 283 | sf 105 C | 465 | fs 105 C | 107.5 | 221 | sf 105 C | 337 | fs 105 C | 8.00 | yes | 1.41 |
| 0.6/0.2 | 1.67 | inside | 306 | sf 105 C | 473 | fs 105 C | 102.5 | 254 | sf 105 C | 377 | fs 105 C | 7.99 | yes | 1.53 |
| 0.7/0.15 | 1.43 | inside | 256 | sf 105 C | 504 | fs -40 C | 121.6 | 197 | sf 105 C | 400 | fs -40 C | 8.02 | yes | 1.28 |
| 0.7/0.2 | 1.43 | inside | 289 | sf 105 C | 498 | fs -40 C | 111.6 | 238 | sf 105 C | 418 | fs 105 C | 7.98 | yes | 1.45 |
| 0.8/0.15 | 1.25 | inside | 233 | sf 105 C | 530 | fs -40 C | 133.5 | 176 | sf 105 C | 440 | fs -40 C | 8.04 | yes | 1.16 |
| 0.8/0.2 | 1.25 | inside | 273 | sf 105 C | 511 | fs -40 C | 120.2 | 223 | sf 105 C | 442 | fs -40 C | 7.97 | yes | 1.37 |
| 0.9/0.15 | 1.11 | outside | 213 | sf 105 C | 548 | fs -40 C | 143.6 | 157 | sf 105 C | 469 | fs -40 C | 8.05 | yes | 1.06 |
| 0.9/0.2 | 1.11 | outside | 258 | sf 105 C | 521 | fs -40 C | 128.2 | 209 | sf 105 C | 460 | fs -40 C | 7.97 | yes | 1.29 |
| 1.0/0.15 | 1.00 | outside | 195 | sf 105 C | 562 | fs -40 C | 152.4 | 141 | sf 105 C | 490 | fs -40 C | 8.07 | no | 0.98 |
| 1.0/0.2 | 1.00 | outside | 244 | sf 105 C | 530 | fs -40 C | 135.7 | 195 | sf 105 C | 474 | fs -40 C | 7.97 | yes | 1.22 |

Chosen: access 0.5/0.2 um, the passing size whose smallest margin is largest. The margin is the least of the nominal read SNM over its 200 mV budget and the two mean-4sigma figures over their limits.

## Pull-up length

Access 0.5/0.2 um. Cell leakage is the supply and bit-line current of one cell holding 0 with the word line low, at ff, 1.98 V, 105 C.

| PU L (um) | read SNM min (mV) | at | write trip min (mV) | at | read current min (uA) | SNM mean-4sigma (mV) | at | write mean-4sigma (mV) | at | cell leakage (nA) | passes | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 332 | sf 105 C | 417 | fs 105 C | 86.2 | 278 | sf 105 C | 299 | fs 105 C | 8.01 | yes | 1.66 |
| 0.18 | 326 | sf 105 C | 448 | fs 105 C | 86.2 | 271 | sf 105 C | 333 | fs 105 C | 1.74 | yes | 1.63 |
| 0.25 | 312 | sf 105 C | 497 | fs 105 C | 86.2 | 258 | sf 105 C | 386 | fs 105 C | 0.30 | yes | 1.56 |
| 0.35 | 301 | sf 105 C | 521 | fs -40 C | 86.2 | 247 | sf 105 C | 415 | fs -40 C | 0.18 | yes | 1.51 |

Chosen: pull-up length 0.18 um, the shortest that passes with a cell leakage within the 4 nA cell budget of the hold leakage.

Mismatch: 40 fixed seeds (1 to 40) at sf and fs, each temperature end alone. Pass: read SNM at least 200 mV at every corner, and both mean-4sigma figures at their limits.
