# Convergence of the transient benches

Each transient bench was run through `signoff sim` of the sign-off configuration at ss (1.62 V, -40 C) and fs (1.62 V, 105 C), and at the points of its own rows where those lie elsewhere (sense at ss and sf, 1.62 V, -40 and 105 C; power at tt, 1.8 V, 27 C; hold at ff, 1.98 V, 105 C), on the netlists that it gives (the extracted column and bitcell), with KLU, under each step control below. A setting is kept when every figure agrees with the bench's last and tightest setting (both, and ultra for the read bench) within 2% (0.5% for power) or the bench's resolution at every point, and the cheapest such setting is written in the deck (a setting listed earlier wins a near tie). The sense bench runs four mismatch samples, since a nominal amplifier has no offset, and its stepped split resolves 2 mV. Seconds are ngspice's own, from each run's log, summed over the samples. Written by `make convergence` (`zamline/convergence.py`).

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

| Setting | Corner | split | latch_split | access | wl_delay | ngspice s | Agrees |
|---|---|---|---|---|---|---|---|
| default | ss | 319.69 | 90.052 | 1.9081 | 0.81343 | 48 | split off by -32.96 |
| default | fs | 242.41 | 87.738 | 1.5622 | 0.67542 | 60 | split off by +21.89 |
| reltol | ss | 366.73 | 103.51 | 1.8989 | 0.79274 | 75 | split off by +14.08 |
| reltol | fs | 221.9 | 67.597 | 1.5147 | 0.66515 | 70 | yes |
| reltol50 | ss | 355.32 | 98.677 | 1.8972 | 0.79373 | 90 | yes |
| reltol50 | fs | 221.91 | 67.582 | 1.5144 | 0.66479 | 98 | yes |
| gear50 | ss | 393.76 | 118.17 | 1.92 | 0.80107 | 66 | split off by +41.11 |
| gear50 | fs | 233.39 | 78.368 | 1.539 | 0.67163 | 63 | split off by +12.87 |
| gear | ss | 361.12 | 101.89 | 1.9032 | 0.79789 | 111 | split off by +8.476 |
| gear | fs | 225.45 | 70.205 | 1.5224 | 0.66883 | 113 | split off by +4.929 |
| both50 | ss | 365.98 | 103.3 | 1.8999 | 0.79279 | 88 | split off by +13.33 |
| both50 | fs | 223.82 | 68.483 | 1.5195 | 0.66582 | 85 | latch_split off by +1.941 |
| both | ss | 360.17 | 101.14 | 1.8982 | 0.79331 | 145 | split off by +7.522 |
| both | fs | 225.08 | 69.158 | 1.5172 | 0.66516 | 140 | split off by +4.554 |
| finest | ss | 354.74 | 98.612 | 1.8954 | 0.79365 | 368 | yes |
| finest | fs | 221.3 | 66.984 | 1.5124 | 0.66391 | 375 | yes |
| ultra | ss | 352.65 | 97.728 | 1.8944 | 0.79346 | 631 | yes |
| ultra | fs | 220.52 | 66.542 | 1.5112 | 0.66359 | 688 | yes |

Cheapest agreeing setting: reltol50. The deck states reltol50.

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
| default | ss | 1.99 | -10.03 | -4.01 | -2.01 | 13 | yes |
| default | fs | 4 | -10.03 | -6.02 | -4.01 | 15 | yes |
| default | ss_hot | 4 | -12.03 | -6.01 | 4 | 14 | yes |
| default | sf | -0.01 | -10.04 | -4.02 | -2.01 | 14 | yes |
| default | sf_hot | 4 | -10.03 | -4.01 | -4.01 | 13 | yes |
| reltol | ss | 1.99 | -10.03 | -4.01 | -2.01 | 15 | yes |
| reltol | fs | 4 | -10.03 | -6.02 | -4.01 | 14 | yes |
| reltol | ss_hot | 4 | -12.03 | -6.01 | 4 | 14 | yes |
| reltol | sf | -0.01 | -10.04 | -4.02 | -2.01 | 16 | yes |
| reltol | sf_hot | 4 | -10.03 | -4.01 | -4.01 | 14 | yes |
| gear50 | ss | 1.99 | -10.03 | -4.01 | -2.01 | 12 | yes |
| gear50 | fs | 4 | -10.02 | -6.02 | 4.01 | 12 | offset_4 off by +8.02 |
| gear50 | ss_hot | 4 | -12.03 | -6.01 | 4 | 17 | yes |
| gear50 | sf | -0.01 | -10.04 | -4.02 | -2.01 | 17 | yes |
| gear50 | sf_hot | 4 | -10.03 | -4.01 | -4.01 | 15 | yes |
| gear | ss | 1.99 | -10.03 | -4.01 | -2.01 | 17 | yes |
| gear | fs | 4 | -10.02 | -6.02 | 4.01 | 13 | offset_4 off by +8.02 |
| gear | ss_hot | 4 | -12.03 | -6.01 | 4 | 14 | yes |
| gear | sf | -0.01 | -10.04 | -4.02 | -2.01 | 14 | yes |
| gear | sf_hot | 4 | -10.03 | -4.01 | -4.01 | 13 | yes |
| both | ss | -0.01 | -10.03 | -4.01 | -2.01 | 13 | yes |
| both | fs | 4 | -10.03 | -6.02 | -4.01 | 13 | yes |
| both | ss_hot | 4 | -12.03 | -6.01 | 4 | 16 | yes |
| both | sf | -0.01 | -10.04 | -4.02 | -2.01 | 16 | yes |
| both | sf_hot | 4 | -10.03 | -4.01 | -4.01 | 15 | yes |

Cheapest agreeing setting: default. The deck states default.

## macro

| Setting | Corner | bit_errors | ngspice s | Agrees |
|---|---|---|---|---|
| default | ss | 0 | 628 | yes |
| default | fs | 0 | 591 | yes |
| both | ss | 0 | 2387 | yes |
| both | fs | 0 | 2284 | yes |

Cheapest agreeing setting: default. The deck states default.

