# Convergence of the transient benches

Each transient bench was run through `signoff sim` of the sign-off configuration at ss (1.62 V, -40 C) and fs (1.62 V, 105 C), on the netlists that it gives (the extracted column and bitcell), with KLU, under each step control below. A setting is kept when every figure agrees with the tightest setting (both) within 2% or the bench's resolution at every corner, and the cheapest such setting is written in the deck (a setting listed earlier wins a near tie). The sense bench runs four mismatch samples, since a nominal amplifier has no offset, and its stepped split resolves 2 mV. Seconds are ngspice's own, from each run's log, summed over the samples. Written by `make convergence` (`zamline/convergence.py`).

| Setting | Method | reltol | Largest step |
|---|---|---|---|
| default | trap | 1e-3 | print step |
| reltol | trap | 1e-4 | print step |
| reltol50 | trap | 1e-4 | 50p |
| gear50 | gear | 1e-3 | 50p |
| gear | gear | 1e-3 | 20p |
| both50 | gear | 1e-4 | 50p |
| both | gear | 1e-4 | 20p |

## read

| Setting | Corner | split | latch_split | access | wl_delay | ngspice s | Agrees |
|---|---|---|---|---|---|---|---|
| default | ss | 319.69 | 90.052 | 1.9081 | 0.81343 | 57 | split off by -40.48 |
| default | fs | 242.41 | 87.738 | 1.5622 | 0.67542 | 55 | split off by +17.33 |
| reltol | ss | 366.73 | 103.51 | 1.8989 | 0.79274 | 73 | latch_split off by +2.372 |
| reltol | fs | 221.9 | 67.597 | 1.5147 | 0.66515 | 71 | latch_split off by -1.561 |
| reltol50 | ss | 355.32 | 98.677 | 1.8972 | 0.79373 | 102 | latch_split off by -2.461 |
| reltol50 | fs | 221.91 | 67.582 | 1.5144 | 0.66479 | 101 | latch_split off by -1.576 |
| gear50 | ss | 393.76 | 118.17 | 1.92 | 0.80107 | 88 | split off by +33.59 |
| gear50 | fs | 233.39 | 78.368 | 1.539 | 0.67163 | 91 | split off by +8.316 |
| gear | ss | 361.12 | 101.89 | 1.9032 | 0.79789 | 144 | yes |
| gear | fs | 225.45 | 70.205 | 1.5224 | 0.66883 | 141 | yes |
| both50 | ss | 365.98 | 103.3 | 1.8999 | 0.79279 | 137 | latch_split off by +2.164 |
| both50 | fs | 223.82 | 68.483 | 1.5195 | 0.66582 | 130 | yes |
| both | ss | 360.17 | 101.14 | 1.8982 | 0.79331 | 177 | yes |
| both | fs | 225.08 | 69.158 | 1.5172 | 0.66516 | 174 | yes |

Cheapest agreeing setting: gear. The deck states gear.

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
| reltol | ss | 193.92 | 189 | yes |
| reltol | fs | 209.83 | 178 | yes |
| gear50 | ss | 193.85 | 205 | yes |
| gear50 | fs | 210.58 | 181 | yes |
| gear | ss | 193.8 | 406 | yes |
| gear | fs | 209.71 | 393 | yes |
| both | ss | 193.8 | 459 | yes |
| both | fs | 209.67 | 442 | yes |

Cheapest agreeing setting: default. The deck states default.

## hold

| Setting | Corner | leakage_per_bit | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 0.012648 | 267 | yes |
| default | fs | 3.2763 | 275 | yes |
| reltol | ss | 0.012667 | 335 | yes |
| reltol | fs | 3.2764 | 331 | yes |
| gear50 | ss | 0.012641 | 354 | yes |
| gear50 | fs | 3.2763 | 341 | yes |
| gear | ss | 0.012666 | 824 | yes |
| gear | fs | 3.2764 | 807 | yes |
| both | ss | 0.012665 | 935 | yes |
| both | fs | 3.2764 | 916 | yes |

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
| default | ss | 1.99 | -10.03 | -4.01 | -2.01 | 36 | yes |
| default | fs | 4 | -10.03 | -6.02 | -4.01 | 31 | yes |
| default | sf | -0.01 | -10.04 | -4.02 | -2.01 | 34 | yes |
| reltol | ss | 1.99 | -10.03 | -4.01 | -2.01 | 37 | yes |
| reltol | fs | 4 | -10.03 | -6.02 | -4.01 | 34 | yes |
| reltol | sf | -0.01 | -10.04 | -4.02 | -2.01 | 39 | yes |
| gear50 | ss | 1.99 | -10.03 | -4.01 | -2.01 | 34 | yes |
| gear50 | fs | 4 | -10.02 | -6.02 | 4.01 | 32 | offset_4 off by +8.02 |
| gear50 | sf | -0.01 | -10.04 | -4.02 | -2.01 | 33 | yes |
| gear | ss | 1.99 | -10.03 | -4.01 | -2.01 | 30 | yes |
| gear | fs | 4 | -10.02 | -6.02 | 4.01 | 27 | offset_4 off by +8.02 |
| gear | sf | -0.01 | -10.04 | -4.02 | -2.01 | 30 | yes |
| both | ss | -0.01 | -10.03 | -4.01 | -2.01 | 40 | yes |
| both | fs | 4 | -10.03 | -6.02 | -4.01 | 37 | yes |
| both | sf | -0.01 | -10.04 | -4.02 | -2.01 | 37 | yes |

Cheapest agreeing setting: default. The deck states gear50 or gear. The deck's setting is not the one chosen.

## macro

| Setting | Corner | bit_errors | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 0 | 628 | yes |
| default | fs | 0 | 591 | yes |
| both | ss | 0 | 2387 | yes |
| both | fs | 0 | 2284 | yes |

Cheapest agreeing setting: default. The deck states default.

