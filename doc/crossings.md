# Crossings

The read bench ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the
timing bench at the four points where setup or hold is most at risk and at the sign-off corners
tt, sf and fs, where CI does not run its rows. Every run is on the
extracted column and bitcell with the schematic decoder, control and logic leaves, as in CI.
Each verdict is signoff's, against the specification's rows and the project's (wl_delay,
setup_hold, latch_margin). Where no row applies, the figure is read from the run's log and
is not judged.

Made by `make crossings` (`python3 -m zamline.crossings --jobs 2`), 52 runs, 1.7 core-hours.

## Read bench

| Process | vdd (V) | temp (C) | split | read_access | wl_delay | Result |
|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 335.1 | 1.583 | 0.689 | met |
| tt | 1.62 | 27 | 305.4 | 1.537 | 0.677 | met |
| tt | 1.62 | 105 | 274.9 | 1.5 | 0.6701 | met |
| tt | 1.8 | -40 | 382.9 | 1.232 | 0.5433 | met |
| tt | 1.8 | 27 | 357.4 | 1.243 | 0.553 | met |
| tt | 1.8 | 105 | 329 | 1.251 | 0.5628 | met |
| tt | 1.98 | -40 | 426.2 | 1.023 | 0.4552 | met |
| tt | 1.98 | 27 | 406.8 | 1.056 | 0.4731 | met |
| tt | 1.98 | 105 | 380 | 1.089 | 0.4906 | met |
| ss | 1.62 | -40 | 355.3 | 1.897 | 0.7937 | met |
| ss | 1.62 | 27 | 307.9 | 1.827 | 0.7782 | met |
| ss | 1.62 | 105 | 268.7 | 1.772 | 0.7675 | met |
| ss | 1.8 | -40 | 408.6 | 1.451 | 0.6158 | met |
| ss | 1.8 | 27 | 363.3 | 1.459 | 0.6274 | met |
| ss | 1.8 | 105 | 323.7 | 1.465 | 0.6393 | met |
| ss | 1.98 | -40 | 445.6 | 1.188 | 0.5111 | met |
| ss | 1.98 | 27 | 413 | 1.228 | 0.5328 | met |
| ss | 1.98 | 105 | 374.9 | 1.265 | 0.5539 | met |
| ff | 1.62 | -40 | 337.8 | 1.323 | 0.5957 | met |
| ff | 1.62 | 27 | 316.7 | 1.292 | 0.5876 | met |
| ff | 1.62 | 105 | 289.8 | 1.274 | 0.5839 | met |
| ff | 1.8 | -40 | 376.7 | 1.043 | 0.4772 | met |
| ff | 1.8 | 27 | 369.6 | 1.058 | 0.4852 | met |
| ff | 1.8 | 105 | 343.5 | 1.073 | 0.4945 | met |
| ff | 1.98 | -40 | 423.9 | 0.8754 | 0.4031 | met |
| ff | 1.98 | 27 | 416.6 | 0.9075 | 0.4179 | met |
| ff | 1.98 | 105 | 392.6 | 0.938 | 0.4332 | met |
| sf | 1.62 | -40 | 448.8 | 1.711 | 0.7467 | met |
| sf | 1.62 | 27 | 402.7 | 1.598 | 0.7097 | met |
| sf | 1.62 | 105 | 347.8 | 1.514 | 0.6846 | met |
| sf | 1.8 | -40 | 471.3 | 1.284 | 0.5725 | met |
| sf | 1.8 | 27 | 434.1 | 1.268 | 0.5715 | met |
| sf | 1.8 | 105 | 394.1 | 1.256 | 0.5724 | met |
| sf | 1.98 | -40 | 501.5 | 1.052 | 0.4729 | met |
| sf | 1.98 | 27 | 474.5 | 1.07 | 0.485 | met |
| sf | 1.98 | 105 | 443.1 | 1.089 | 0.497 | met |
| fs | 1.62 | -40 | 265.4 | 1.528 | 0.6563 | met |
| fs | 1.62 | 27 | 246.7 | 1.522 | 0.6599 | met |
| fs | 1.62 | 105 | 221.9 | 1.514 | 0.6648 | met |
| fs | 1.8 | -40 | 322 | 1.208 | 0.5257 | met |
| fs | 1.8 | 27 | 303.6 | 1.239 | 0.5426 | met |
| fs | 1.8 | 105 | 279.5 | 1.268 | 0.5599 | met |
| fs | 1.98 | -40 | 371.5 | 1.01 | 0.4442 | met |
| fs | 1.98 | 27 | 354.9 | 1.058 | 0.4661 | met |
| fs | 1.98 | 105 | 330.6 | 1.103 | 0.4889 | met |

## Timing bench

| Process | vdd (V) | temp (C) | setup_hold | latch_margin | Result |
|---|---|---|---|---|---|
| ss | 1.62 | -40 | 0 | 885.7 | met |
| ss | 1.62 | 105 | 0 | 813.8 | met |
| ff | 1.98 | -40 | 0 | 372.8 | met |
| ff | 1.62 | 105 | 0 | 565.7 | met |
| tt | 1.8 | 27 | 0 | 544.4 | met |
| sf | 1.62 | -40 | 0 | 884.7 | met |
| fs | 1.62 | 105 | 0 | 640.6 | met |

