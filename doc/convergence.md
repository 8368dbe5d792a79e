# Convergence of the transient benches

Each transient bench was run through `signoff sim` of the sign-off configuration at ss (1.62 V, -40 C) and fs (1.62 V, 105 C), and at the points of its own rows where those lie elsewhere (sense at ss and sf, 1.62 V, -40 and 105 C; power at tt, 1.8 V, 27 C; hold at ff, 1.98 V, 105 C), on the netlists that it gives (the extracted column and bitcell), with KLU, under each step control below. A setting is kept when every figure agrees with the bench's last and tightest setting (both, and ultra for the read bench) within 2% (0.5% for power) or the bench's resolution at every point, and the cheapest such setting is written in the deck (a setting listed earlier wins a near tie). The sense bench runs four mismatch samples, since a nominal amplifier has no offset, and its stepped split resolves 2 mV. Seconds are ngspice's own, from each run's log, summed over the samples. Written by `make convergence` (`zamline/convergence.py`).

The read and sense sections were run again on the sense path of commit f32d6d9 (`python3 -m zamline.convergence --jobs 3 --bench read --bench sense`); the timing, power, hold, write and macro sections are from the released macro's tree and were not run again, though the power and timing benches now see the new periphery.

| Setting | Method | reltol | Largest step |
|---|---|---|---|
| default | trap | 1e-3 | print step |
| reltol | trap | 1e-4 | print step |
| reltol50 | trap | 1e-4 | 50p |
| gear50 | gear | 1e-3 | 50p |
| gear | gear | 1e-3 | 20p |
| both50 | gear | 1e-4 | 50p |
| both | gear | 1e-4 | 20p |
| finest | gear | 1e-5 | 10p |
| ultra | gear | 1e-6 | 5p |

## read

| Setting | Corner | split | latch_split | transfer | access | wl_delay | ngspice s | Agrees |
|---|---|---|---|---|---|---|---|---|
| default | ss | 359.37 | 342.69 | 85.799 | 1.8957 | 0.82218 | 85 | split off by -72.89 |
| default | fs | 191.64 | 189.97 | 99.1 | 1.5062 | 0.69363 | 76 | split off by -25.18 |
| reltol | ss | 433.95 | 388.42 | 89.507 | 1.8049 | 0.81032 | 112 | yes |
| reltol | fs | 218.93 | 215.09 | 98.25 | 1.4471 | 0.68346 | 110 | yes |
| reltol50 | ss | 429.26 | 386.19 | 89.828 | 1.8058 | 0.81058 | 126 | yes |
| reltol50 | fs | 220.22 | 216.4 | 98.162 | 1.4475 | 0.6837 | 121 | yes |
| gear50 | ss | 438.86 | 385.37 | 87.686 | 1.8417 | 0.8204 | 95 | transfer off by -2.051 |
| gear50 | fs | 230.96 | 223.61 | 96.819 | 1.4864 | 0.69413 | 91 | split off by +14.14 |
| gear | ss | 432.95 | 386.14 | 89.07 | 1.8146 | 0.81452 | 176 | yes |
| gear | fs | 222.37 | 218.26 | 98.014 | 1.4549 | 0.68697 | 168 | split off by +5.548 |
| both50 | ss | 433.87 | 390.35 | 89.864 | 1.8113 | 0.80991 | 144 | yes |
| both50 | fs | 220.71 | 217.09 | 98.253 | 1.452 | 0.6842 | 125 | yes |
| both | ss | 430.34 | 387.98 | 90.021 | 1.808 | 0.81022 | 214 | yes |
| both | fs | 220.77 | 217.12 | 98.243 | 1.4496 | 0.68372 | 218 | yes |
| finest | ss | 433.02 | 389.25 | 89.746 | 1.8035 | 0.81023 | 439 | yes |
| finest | fs | 217.82 | 214.37 | 98.304 | 1.4432 | 0.68205 | 430 | yes |
| ultra | ss | 432.27 | 388.53 | 89.738 | 1.8022 | 0.81017 | 905 | yes |
| ultra | fs | 216.82 | 213.4 | 98.302 | 1.4416 | 0.68161 | 976 | yes |

Cheapest agreeing setting: reltol. The deck states reltol50. The deck's setting is not the one chosen.

The deck keeps reltol50, which the released macro's check chose and which agrees here too (within 1.0% of ultra at ss and 1.6% at fs); reltol would save about 10% of the bench's time.

## timing

| Setting | Corner | bit_errors | latch_margin | ngspice s | Agrees |
|---|---|---|---|---|---|
| default | ss | 0 | 858.5 | 130 | latch_margin off by -42.8 |
| default | fs | 0 | 624.7 | 138 | latch_margin off by -25.9 |
| reltol | ss | 0 | 896.7 | 251 | yes |
| reltol | fs | 0 | 643.5 | 235 | yes |
| gear50 | ss | 0 | 885.7 | 214 | yes |
| gear50 | fs | 0 | 640.6 | 206 | yes |
| gear | ss | 0 | 901.3 | 366 | yes |
| gear | fs | 0 | 650.8 | 357 | yes |
| both | ss | 0 | 901.3 | 493 | yes |
| both | fs | 0 | 650.6 | 469 | yes |

Cheapest agreeing setting: gear50. The deck states gear50.

## power

| Setting | Corner | supply_power | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 193.43 | 118 | yes |
| default | fs | 209.68 | 116 | yes |
| default | tt | 245.26 | 125 | supply_power off by -1.84 |
| reltol | ss | 193.92 | 189 | yes |
| reltol | fs | 209.83 | 178 | yes |
| reltol | tt | 247.66 | 188 | yes |
| gear50 | ss | 193.85 | 205 | yes |
| gear50 | fs | 210.58 | 181 | yes |
| gear50 | tt | 247.78 | 176 | yes |
| gear | ss | 193.8 | 406 | yes |
| gear | fs | 209.71 | 393 | yes |
| gear | tt | 247.46 | 379 | yes |
| both | ss | 193.8 | 459 | yes |
| both | fs | 209.67 | 442 | yes |
| both | tt | 247.1 | 494 | yes |

Cheapest agreeing setting: reltol. The deck states reltol.

## hold

| Setting | Corner | leakage_per_bit | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 0.012699 | 256 | yes |
| default | fs | 3.626 | 283 | yes |
| default | ff | 4.1376 | 275 | yes |
| both | ss | 0.012717 | 877 | yes |
| both | fs | 3.6264 | 863 | yes |
| both | ff | 4.1399 | 882 | yes |

Cheapest agreeing setting: default. The deck states default.

## write

| Setting | Corner | write_trip | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 523.39 | 1 | yes |
| default | fs | 433.39 | 1 | yes |
| reltol | ss | 523.39 | 1 | yes |
| reltol | fs | 433.39 | 1 | yes |
| gear50 | ss | 523.4 | 1 | yes |
| gear50 | fs | 433.41 | 1 | yes |
| gear | ss | 523.4 | 1 | yes |
| gear | fs | 433.41 | 1 | yes |
| both | ss | 523.4 | 1 | yes |
| both | fs | 433.41 | 2 | yes |

Cheapest agreeing setting: default. The deck states default.

## sense

| Setting | Corner | offset_1 | offset_2 | offset_3 | offset_4 | ngspice s | Agrees |
|---|---|---|---|---|---|---|---|
| default | ss | 12.01 | 0 | 0 | -12 | 13 | yes |
| default | fs | 10.01 | 0 | 0 | -8 | 13 | yes |
| default | ss_hot | 10.01 | 0 | 0 | -10 | 13 | yes |
| default | sf | 12.01 | 0 | 0 | -10 | 12 | yes |
| default | sf_hot | 10.01 | 0 | 0 | -8 | 11 | yes |
| reltol | ss | 12.01 | 0 | 0 | -12 | 11 | yes |
| reltol | fs | 10.01 | 0 | 0 | -8 | 12 | yes |
| reltol | ss_hot | 10.01 | 0 | 0 | -10 | 12 | yes |
| reltol | sf | 12.01 | 0 | 0 | -10 | 12 | yes |
| reltol | sf_hot | 10.01 | 0 | 0 | -8 | 12 | yes |
| gear50 | ss | 12.01 | 0 | 0 | -12 | 16 | yes |
| gear50 | fs | 10.01 | 0 | 0 | -10 | 10 | yes |
| gear50 | ss_hot | 10.01 | 0 | 0 | -10 | 14 | yes |
| gear50 | sf | 12.01 | 0 | 0 | -10 | 11 | yes |
| gear50 | sf_hot | 10.01 | 0 | 0 | -8 | 12 | yes |
| gear | ss | 12.01 | 0 | 0 | -12 | 11 | yes |
| gear | fs | 10.01 | 0 | 0 | -10 | 11 | yes |
| gear | ss_hot | 10.01 | 0 | 0 | -10 | 12 | yes |
| gear | sf | 12.01 | 0 | 0 | -10 | 11 | yes |
| gear | sf_hot | 10.01 | 0 | 0 | -8 | 13 | yes |
| both | ss | 12.01 | 0 | 0 | -12 | 20 | yes |
| both | fs | 10.01 | 0 | 0 | -8 | 16 | yes |
| both | ss_hot | 10.01 | 0 | 0 | -10 | 16 | yes |
| both | sf | 12.01 | 0 | 0 | -10 | 19 | yes |
| both | sf_hot | 10.01 | 0 | 0 | -8 | 15 | yes |

Cheapest agreeing setting: default. The deck states default.

## macro

| Setting | Corner | bit_errors | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 0 | 628 | yes |
| default | fs | 0 | 591 | yes |
| both | ss | 0 | 2387 | yes |
| both | fs | 0 | 2284 | yes |

Cheapest agreeing setting: default. The deck states default.

