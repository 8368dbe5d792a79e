# Crossings

The read bench ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the
timing bench at the four points where setup or hold is most at risk. Every run is on the
extracted column and bitcell with the schematic decoder, control and logic leaves, as in CI.
Each verdict is signoff's, against the specification's rows and the project's (wl_delay,
setup_hold).

Made by `make crossings` (`python3 -m zamline.crossings --jobs 6`), 49 runs, 3.8 core-hours.

## Read bench

| Process | vdd (V) | temp (C) | split | read_access | wl_delay | Result |
|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 345.7 | 1.665 | 0.7085 | met |
| tt | 1.62 | 27 | 341.2 | 1.588 | 0.7004 | met |
| tt | 1.62 | 105 | 313.1 | 1.546 | 0.6831 | met |
| tt | 1.8 | -40 | 542 | 1.274 | 0.5472 | met |
| tt | 1.8 | 27 | 347.2 | 1.278 | 0.5645 | met |
| tt | 1.8 | 105 | 359.8 | 1.294 | 0.5686 | met |
| tt | 1.98 | -40 | 416 | 1.055 | 0.4693 | met |
| tt | 1.98 | 27 | 397 | 1.089 | 0.4869 | met |
| tt | 1.98 | 105 | 448.8 | 1.13 | 0.495 | met |
| ss | 1.62 | -40 | 319.7 | 1.916 | 0.8134 | met |
| ss | 1.62 | 27 | 349 | 1.877 | 0.7928 | met |
| ss | 1.62 | 105 | 323.3 | 1.84 | 0.7817 | met |
| ss | 1.8 | -40 | 393.7 | 1.47 | 0.6348 | met |
| ss | 1.8 | 27 | 403.1 | 1.534 | 0.6435 | met |
| ss | 1.8 | 105 | 372.8 | 1.532 | 0.6454 | met |
| ss | 1.98 | -40 | 539.7 | 1.248 | 0.5194 | met |
| ss | 1.98 | 27 | 483.2 | 1.292 | 0.5372 | met |
| ss | 1.98 | 105 | 425.7 | 1.323 | 0.5631 | met |
| ff | 1.62 | -40 | 396.1 | 1.392 | 0.6121 | met |
| ff | 1.62 | 27 | 334.6 | 1.354 | 0.6016 | met |
| ff | 1.62 | 105 | 305.9 | 1.324 | 0.5943 | met |
| ff | 1.8 | -40 | 357.3 | 1.072 | 0.488 | met |
| ff | 1.8 | 27 | 409 | 1.124 | 0.495 | met |
| ff | 1.8 | 105 | 383.3 | 1.13 | 0.501 | met |
| ff | 1.98 | -40 | 461.7 | 0.8877 | 0.404 | met |
| ff | 1.98 | 27 | 469.7 | 0.9317 | 0.417 | met |
| ff | 1.98 | 105 | 440.5 | 0.9722 | 0.4293 | met |
| sf | 1.62 | -40 | 575.6 | 1.763 | 0.7604 | met |
| sf | 1.62 | 27 | 411.3 | 1.645 | 0.7334 | met |
| sf | 1.62 | 105 | 405.7 | 1.558 | 0.6968 | met |
| sf | 1.8 | -40 | 662.6 | 1.354 | 0.5795 | met |
| sf | 1.8 | 27 | 446.6 | 1.332 | 0.5892 | met |
| sf | 1.8 | 105 | 445.7 | 1.304 | 0.5773 | met |
| sf | 1.98 | -40 | 536.9 | 1.107 | 0.4921 | met |
| sf | 1.98 | 27 | 590.4 | 1.104 | 0.4835 | met |
| sf | 1.98 | 105 | 462.4 | 1.148 | 0.5083 | met |
| fs | 1.62 | -40 | 296.3 | 1.617 | 0.6782 | met |
| fs | 1.62 | 27 | 253.1 | 1.603 | 0.6806 | met |
| fs | 1.62 | 105 | 242.4 | 1.562 | 0.6754 | met |
| fs | 1.8 | -40 | 340.6 | 1.253 | 0.5381 | met |
| fs | 1.8 | 27 | 317 | 1.3 | 0.5494 | met |
| fs | 1.8 | 105 | 299 | 1.309 | 0.5638 | met |
| fs | 1.98 | -40 | 396.6 | 1.052 | 0.4541 | met |
| fs | 1.98 | 27 | 383.6 | 1.108 | 0.4736 | met |
| fs | 1.98 | 105 | 363 | 1.148 | 0.4938 | met |

## Timing bench

| Process | vdd (V) | temp (C) | setup_hold | Result |
|---|---|---|---|---|
| ss | 1.62 | -40 | 0 | met |
| ss | 1.62 | 105 | 0 | met |
| ff | 1.98 | -40 | 0 | met |
| ff | 1.62 | 105 | 0 | met |

