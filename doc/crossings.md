# Crossings

The read bench ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the
timing bench at the four points where setup or hold is most at risk and at the sign-off corners
tt, sf and fs, where CI does not run its rows. Every run is on the
extracted column and bitcell with the schematic decoder, control and logic leaves, as in CI.
Each verdict is signoff's, against the specification's rows and the project's (wl_delay,
setup_hold, latch_margin). Where no row applies, the figure is read from the run's log and
is not judged.

Made by `make crossings` (`python3 -m zamline.crossings --jobs 4`), 52 runs, 2.2 core-hours.

## Read bench

| Process | vdd (V) | temp (C) | split | read_access | wl_delay | Result |
|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 338.5 | 1.593 | 0.6939 | met |
| tt | 1.62 | 27 | 313.2 | 1.545 | 0.6819 | met |
| tt | 1.62 | 105 | 276.9 | 1.506 | 0.6751 | met |
| tt | 1.8 | -40 | 392.8 | 1.24 | 0.5474 | met |
| tt | 1.8 | 27 | 363.2 | 1.251 | 0.5567 | met |
| tt | 1.8 | 105 | 333.9 | 1.26 | 0.5658 | met |
| tt | 1.98 | -40 | 431.9 | 1.027 | 0.4599 | met |
| tt | 1.98 | 27 | 414.5 | 1.064 | 0.478 | met |
| tt | 1.98 | 105 | 383.7 | 1.097 | 0.4947 | met |
| ss | 1.62 | -40 | 361.1 | 1.903 | 0.7979 | met |
| ss | 1.62 | 27 | 314.7 | 1.834 | 0.7825 | met |
| ss | 1.62 | 105 | 272.3 | 1.777 | 0.7715 | met |
| ss | 1.8 | -40 | 411.1 | 1.455 | 0.6202 | met |
| ss | 1.8 | 27 | 369.1 | 1.466 | 0.6323 | met |
| ss | 1.8 | 105 | 327.6 | 1.473 | 0.6436 | met |
| ss | 1.98 | -40 | 458.5 | 1.194 | 0.5135 | met |
| ss | 1.98 | 27 | 422.1 | 1.237 | 0.5358 | met |
| ss | 1.98 | 105 | 382.4 | 1.273 | 0.5564 | met |
| ff | 1.62 | -40 | 342.8 | 1.332 | 0.6003 | met |
| ff | 1.62 | 27 | 324.1 | 1.301 | 0.5909 | met |
| ff | 1.62 | 105 | 292.6 | 1.281 | 0.587 | met |
| ff | 1.8 | -40 | 398.4 | 1.053 | 0.4821 | met |
| ff | 1.8 | 27 | 378.4 | 1.066 | 0.4896 | met |
| ff | 1.8 | 105 | 346.3 | 1.081 | 0.4985 | met |
| ff | 1.98 | -40 | 436.3 | 0.8846 | 0.4063 | met |
| ff | 1.98 | 27 | 426.9 | 0.9155 | 0.4204 | met |
| ff | 1.98 | 105 | 398.9 | 0.9466 | 0.4354 | met |
| sf | 1.62 | -40 | 454.4 | 1.714 | 0.7507 | met |
| sf | 1.62 | 27 | 404.8 | 1.605 | 0.7152 | met |
| sf | 1.62 | 105 | 348.4 | 1.52 | 0.6894 | met |
| sf | 1.8 | -40 | 476 | 1.293 | 0.5757 | met |
| sf | 1.8 | 27 | 441.7 | 1.277 | 0.5743 | met |
| sf | 1.8 | 105 | 399.7 | 1.263 | 0.5751 | met |
| sf | 1.98 | -40 | 512.8 | 1.057 | 0.4767 | met |
| sf | 1.98 | 27 | 488.8 | 1.078 | 0.489 | met |
| sf | 1.98 | 105 | 445.2 | 1.095 | 0.5004 | met |
| fs | 1.62 | -40 | 270.1 | 1.537 | 0.6609 | met |
| fs | 1.62 | 27 | 251 | 1.53 | 0.6641 | met |
| fs | 1.62 | 105 | 225.5 | 1.522 | 0.6688 | met |
| fs | 1.8 | -40 | 327.7 | 1.216 | 0.5286 | met |
| fs | 1.8 | 27 | 306.8 | 1.247 | 0.5456 | met |
| fs | 1.8 | 105 | 282.9 | 1.275 | 0.5625 | met |
| fs | 1.98 | -40 | 382.4 | 1.019 | 0.4485 | met |
| fs | 1.98 | 27 | 361.5 | 1.067 | 0.4695 | met |
| fs | 1.98 | 105 | 336.7 | 1.11 | 0.491 | met |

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

