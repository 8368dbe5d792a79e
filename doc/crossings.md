# Crossings

The read bench ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the
timing bench at the four points where setup or hold is most at risk. Every run is on the
extracted column and bitcell with the schematic decoder, control and logic leaves, as in CI.
Each verdict is signoff's, against the specification's rows and the project's (wl_delay,
setup_hold).

Made by `make crossings` (`python3 -m zamline.crossings --jobs 7 --keep`), 49 runs, 3.7 core-hours.

## Read bench

| Process | vdd (V) | temp (C) | split | read_access | wl_delay | Result |
|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 384.4 | 1.65 | 0.7075 | met |
| tt | 1.62 | 27 | 383.3 | 1.598 | 0.6964 | met |
| tt | 1.62 | 105 | 348.6 | 1.561 | 0.6828 | met |
| tt | 1.8 | -40 | 476.1 | 1.296 | 0.5516 | met |
| tt | 1.8 | 27 | 437.1 | 1.319 | 0.567 | met |
| tt | 1.8 | 105 | 444.6 | 1.339 | 0.5727 | met |
| tt | 1.98 | -40 | 508.8 | 1.068 | 0.4705 | met |
| tt | 1.98 | 27 | 443.3 | 1.095 | 0.4802 | met |
| tt | 1.98 | 105 | 518.3 | 1.175 | 0.4996 | met |
| ss | 1.62 | -40 | 334.2 | 1.941 | 0.8149 | met |
| ss | 1.62 | 27 | 386.1 | 1.887 | 0.793 | met |
| ss | 1.62 | 105 | 373.3 | 1.863 | 0.7852 | met |
| ss | 1.8 | -40 | 443.9 | 1.535 | 0.6377 | met |
| ss | 1.8 | 27 | 501.7 | 1.527 | 0.6431 | met |
| ss | 1.8 | 105 | 414.4 | 1.542 | 0.6543 | met |
| ss | 1.98 | -40 | 500.7 | 1.228 | 0.5242 | met |
| ss | 1.98 | 27 | 488.4 | 1.284 | 0.5455 | met |
| ss | 1.98 | 105 | 501.6 | 1.359 | 0.5641 | met |
| ff | 1.62 | -40 | 307.3 | 1.354 | 0.623 | met |
| ff | 1.62 | 27 | 417.7 | 1.383 | 0.6081 | met |
| ff | 1.62 | 105 | 370.1 | 1.329 | 0.5991 | met |
| ff | 1.8 | -40 | 407.5 | 1.093 | 0.4902 | met |
| ff | 1.8 | 27 | 506.7 | 1.133 | 0.4996 | met |
| ff | 1.8 | 105 | 428.4 | 1.145 | 0.5114 | met |
| ff | 1.98 | -40 | 466 | 0.9021 | 0.4052 | met |
| ff | 1.98 | 27 | 544.5 | 0.9649 | 0.4278 | met |
| ff | 1.98 | 105 | 490 | 0.9811 | 0.4423 | met |
| sf | 1.62 | -40 | 457.3 | 1.737 | 0.7659 | met |
| sf | 1.62 | 27 | 427.5 | 1.671 | 0.7311 | met |
| sf | 1.62 | 105 | 465.1 | 1.577 | 0.7013 | met |
| sf | 1.8 | -40 | 507.2 | 1.319 | 0.5872 | met |
| sf | 1.8 | 27 | 523.5 | 1.346 | 0.5872 | met |
| sf | 1.8 | 105 | 490.3 | 1.319 | 0.586 | met |
| sf | 1.98 | -40 | 532.3 | 1.096 | 0.4792 | met |
| sf | 1.98 | 27 | 551.6 | 1.11 | 0.4868 | met |
| sf | 1.98 | 105 | 562.8 | 1.161 | 0.5024 | met |
| fs | 1.62 | -40 | 318.4 | 1.583 | 0.6792 | met |
| fs | 1.62 | 27 | 325.7 | 1.598 | 0.6828 | met |
| fs | 1.62 | 105 | 288.8 | 1.574 | 0.6779 | met |
| fs | 1.8 | -40 | 384 | 1.274 | 0.5422 | met |
| fs | 1.8 | 27 | 407 | 1.303 | 0.5558 | met |
| fs | 1.8 | 105 | 360.8 | 1.346 | 0.5733 | met |
| fs | 1.98 | -40 | 393 | 1.055 | 0.4561 | met |
| fs | 1.98 | 27 | 459.1 | 1.125 | 0.4758 | met |
| fs | 1.98 | 105 | 415 | 1.175 | 0.497 | met |

## Timing bench

| Process | vdd (V) | temp (C) | setup_hold | Result |
|---|---|---|---|---|
| ss | 1.62 | -40 | 0 | met |
| ss | 1.62 | 105 | 0 | met |
| ff | 1.98 | -40 | 0 | met |
| ff | 1.62 | 105 | 0 | met |

