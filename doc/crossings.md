# Crossings

The read bench ran at every process, at 1.62, 1.8 and 1.98 V and at -40, 27 and 105 C, and the
timing bench at the four points where setup or hold is most at risk and at the sign-off corners
tt, sf and fs, where CI does not run its rows. Every run is on the
extracted column and bitcell with the schematic decoder, control and logic leaves, as in CI.
Each verdict is signoff's, against the specification's rows and the project's (latch_split_budget,
transfer, wl_delay, setup_hold, latch_margin, wen_after_precharge). The transfer is the latch split over the bit-line
split, in percent, and wen_lead is the least time from wen's 50% point to the far word line's on a
write, which no row holds. Where no row applies, the figure is read from the run's log and is not judged.

Made by `make crossings` (`python3 -m zamline.crossings --jobs 5`), 52 runs, 2.3 core-hours.

## Read bench

| Process | vdd (V) | temp (C) | split | latch_split | latch_split_budget | transfer | read_access | wl_delay | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 379.8 | 352.7 | 352.7 | 92.39 | 1.507 | 0.7039 | met |
| tt | 1.62 | 27 | 344.6 | 328.6 | 328.6 | 95.13 | 1.471 | 0.693 | met |
| tt | 1.62 | 105 | 292 | 282.5 | 282.5 | 96.63 | 1.445 | 0.6871 | met |
| tt | 1.8 | -40 | 455.2 | 419.8 | 419.8 | 92.1 | 1.176 | 0.5552 | met |
| tt | 1.8 | 27 | 412.8 | 390.5 | 390.5 | 94.5 | 1.194 | 0.5663 | met |
| tt | 1.8 | 105 | 356.4 | 342.6 | 342.6 | 95.93 | 1.21 | 0.5776 | met |
| tt | 1.98 | -40 | 518.6 | 474.1 | 474.1 | 91.33 | 0.9796 | 0.4656 | met |
| tt | 1.98 | 27 | 469.7 | 441.8 | 441.8 | 93.89 | 1.017 | 0.4852 | met |
| tt | 1.98 | 105 | 414.4 | 396.9 | 396.9 | 95.76 | 1.053 | 0.5041 | met |
| ss | 1.62 | -40 | 429.3 | 386.2 | 386.2 | 89.83 | 1.806 | 0.8106 | met |
| ss | 1.62 | 27 | 366.5 | 347.3 | 347.3 | 94.25 | 1.742 | 0.7962 | met |
| ss | 1.62 | 105 | 304.1 | 293 | 293 | 96.17 | 1.695 | 0.7882 | met |
| ss | 1.8 | -40 | 497 | 449.7 | 449.7 | 90.36 | 1.385 | 0.6302 | met |
| ss | 1.8 | 27 | 440.9 | 413.7 | 413.7 | 93.7 | 1.396 | 0.6436 | met |
| ss | 1.8 | 105 | 373.8 | 358.2 | 358.2 | 95.68 | 1.408 | 0.6567 | met |
| ss | 1.98 | -40 | 566.1 | 511 | 511 | 90.18 | 1.14 | 0.5229 | met |
| ss | 1.98 | 27 | 506.8 | 471.1 | 471.1 | 92.96 | 1.178 | 0.5461 | met |
| ss | 1.98 | 105 | 438.9 | 416.4 | 416.4 | 94.65 | 1.217 | 0.5689 | met |
| ff | 1.62 | -40 | 357.1 | 338.1 | 338.1 | 94.44 | 1.265 | 0.6084 | met |
| ff | 1.62 | 27 | 331.8 | 319.6 | 319.6 | 96.17 | 1.244 | 0.6015 | met |
| ff | 1.62 | 105 | 288 | 280.3 | 280.3 | 96.94 | 1.229 | 0.5993 | met |
| ff | 1.8 | -40 | 427.1 | 399.7 | 399.7 | 93.49 | 1.002 | 0.4877 | met |
| ff | 1.8 | 27 | 393.5 | 375.8 | 375.8 | 95.35 | 1.02 | 0.4969 | met |
| ff | 1.8 | 105 | 347.1 | 336.2 | 336.2 | 96.78 | 1.039 | 0.5077 | met |
| ff | 1.98 | -40 | 481.1 | 447.3 | 447.3 | 92.85 | 0.8407 | 0.4127 | met |
| ff | 1.98 | 27 | 451.9 | 428.4 | 428.4 | 94.52 | 0.8746 | 0.4282 | met |
| ff | 1.98 | 105 | 400.7 | 386 | 386 | 96.18 | 0.9088 | 0.4454 | met |
| sf | 1.62 | -40 | 567.3 | 426.4 | 426.4 | 74.81 | 1.653 | 0.7607 | met |
| sf | 1.62 | 27 | 467.4 | 416 | 416 | 88.99 | 1.551 | 0.7257 | met |
| sf | 1.62 | 105 | 379.2 | 357.4 | 357.4 | 94.02 | 1.476 | 0.7028 | met |
| sf | 1.8 | -40 | 579.9 | 483 | 483 | 82.84 | 1.249 | 0.5855 | met |
| sf | 1.8 | 27 | 516 | 465.7 | 465.7 | 90.06 | 1.235 | 0.5842 | met |
| sf | 1.8 | 105 | 438.5 | 411.4 | 411.4 | 93.58 | 1.227 | 0.5867 | met |
| sf | 1.98 | -40 | 627.4 | 537 | 537 | 85.34 | 1.023 | 0.484 | met |
| sf | 1.98 | 27 | 564.5 | 511 | 511 | 90.26 | 1.044 | 0.4969 | met |
| sf | 1.98 | 105 | 491 | 459 | 459 | 93.13 | 1.062 | 0.5104 | met |
| fs | 1.62 | -40 | 285.4 | 277.3 | 277.3 | 97.16 | 1.438 | 0.6713 | met |
| fs | 1.62 | 27 | 260.4 | 255 | 255 | 97.81 | 1.442 | 0.6765 | met |
| fs | 1.62 | 105 | 220.2 | 216.4 | 216.4 | 98.16 | 1.448 | 0.6837 | met |
| fs | 1.8 | -40 | 364.7 | 349.9 | 349.9 | 95.96 | 1.139 | 0.5381 | met |
| fs | 1.8 | 27 | 332.8 | 322.9 | 322.9 | 96.86 | 1.176 | 0.5564 | met |
| fs | 1.8 | 105 | 287.5 | 281.1 | 281.1 | 97.55 | 1.213 | 0.5754 | met |
| fs | 1.98 | -40 | 435 | 414.3 | 414.3 | 95.13 | 0.9574 | 0.4551 | met |
| fs | 1.98 | 27 | 399.6 | 384.1 | 384.1 | 96.03 | 1.006 | 0.4785 | met |
| fs | 1.98 | 105 | 350.9 | 341 | 341 | 97 | 1.056 | 0.5028 | met |

## Timing bench

| Process | vdd (V) | temp (C) | setup_hold | latch_margin | wen_after_precharge | wen_lead | Result |
|---|---|---|---|---|---|---|---|
| ss | 1.62 | -40 | 0 | 983.2 | 204.7 | 275.1 | not judged, no row here: wen_lead |
| ss | 1.62 | 105 | 0 | 942.3 | 205.6 | 221.6 | not judged, no row here: wen_lead |
| ff | 1.98 | -40 | 0 | 433 | 95 | 111.4 | not judged, no row here: wen_lead |
| ff | 1.62 | 105 | 0 | 660.5 | 147.5 | 165.9 | not judged, no row here: wen_lead |
| tt | 1.8 | 27 | 0 | 631.6 | 142.5 | 163.9 | not judged, no row here: wen_lead |
| sf | 1.62 | -40 | 0 | 964.3 | 176.5 | 279.6 | not judged, no row here: wen_lead |
| fs | 1.62 | 105 | 0 | 769.1 | 181.2 | 172.5 | not judged, no row here: wen_lead |

