# Read-access model over process, supply and temperature

The model ran its block simulations at every process, at 1.62, 1.8 and 1.98 V and at -40, 27
and 105 C, on the extracted column and bitcell. Beside each point are the read bench's figures
on the whole macro from `make crossings` (doc/crossings.md), where that table holds the point.

Made by `make shmoo` (`python3 -m zamline.shmoo --jobs 5`, 45 runs, 15 core-minutes, then `--keep` to redraw the table from the same runs once its reader took the crossings table's columns by name).

| Process | vdd (V) | temp (C) | Model access (ns) | Transistor access (ns) | Error (%) | Model split (mV) | Transistor split (mV) | Error (%) | Model latch split (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 1.505 | 1.507 | -0.2 | 601 | 380 | +58 | 398 | model ran |
| tt | 1.62 | 27 | 1.475 | 1.471 | +0.3 | 438 | 345 | +27 | 335 | model ran |
| tt | 1.62 | 105 | 1.452 | 1.445 | +0.5 | 355 | 292 | +22 | 289 | model ran |
| tt | 1.8 | -40 | 1.178 | 1.176 | +0.1 | 551 | 455 | +21 | 402 | model ran |
| tt | 1.8 | 27 | 1.195 | 1.194 | +0.1 | 490 | 413 | +19 | 382 | model ran |
| tt | 1.8 | 105 | 1.213 | 1.210 | +0.3 | 419 | 356 | +18 | 343 | model ran |
| tt | 1.98 | -40 | 0.979 | 0.980 | -0.0 | 604 | 519 | +16 | 448 | model ran |
| tt | 1.98 | 27 | 1.018 | 1.017 | +0.1 | 552 | 470 | +18 | 430 | model ran |
| tt | 1.98 | 105 | 1.055 | 1.053 | +0.2 | 479 | 414 | +16 | 392 | model ran |
| ss | 1.62 | -40 | 1.805 | 1.806 | -0.1 | 553 | 429 | +29 | 371 | model ran |
| ss | 1.62 | 27 | 1.740 | 1.742 | -0.1 | 531 | 366 | +45 | 390 | model ran |
| ss | 1.62 | 105 | 1.704 | 1.695 | +0.5 | 372 | 304 | +22 | 300 | model ran |
| ss | 1.8 | -40 | 1.383 | 1.385 | -0.1 | 611 | 497 | +23 | 431 | model ran |
| ss | 1.8 | 27 | 1.397 | 1.396 | +0.1 | 528 | 441 | +20 | 403 | model ran |
| ss | 1.8 | 105 | 1.412 | 1.408 | +0.3 | 441 | 374 | +18 | 358 | model ran |
| ss | 1.98 | -40 | 1.138 | 1.140 | -0.2 | 662 | 566 | +17 | 484 | model ran |
| ss | 1.98 | 27 | 1.180 | 1.178 | +0.2 | 582 | 507 | +15 | 455 | model ran |
| ss | 1.98 | 105 | 1.220 | 1.217 | +0.2 | 507 | 439 | +15 | 409 | model ran |
| ff | 1.62 | -40 | 1.263 | 1.265 | -0.2 | 487 | 357 | +36 | 348 | model ran |
| ff | 1.62 | 27 | 1.246 | 1.244 | +0.1 | 414 | 332 | +25 | 322 | model ran |
| ff | 1.62 | 105 | 1.244 | 1.229 | +1.3 | 350 | 288 | +21 | 304 | model ran |
| ff | 1.8 | -40 | 1.018 | 1.002 | +1.6 | 526 | 427 | +23 | 431 | model ran |
| ff | 1.8 | 27 | 1.034 | 1.020 | +1.3 | 469 | 394 | +19 | 407 | model ran |
| ff | 1.8 | 105 | 1.050 | 1.039 | +1.0 | 403 | 347 | +16 | 363 | model ran |
| ff | 1.98 | -40 | 0.855 | 0.841 | +1.7 | 569 | 481 | +18 | 484 | model ran |
| ff | 1.98 | 27 | 0.887 | 0.875 | +1.4 | 529 | 452 | +17 | 462 | model ran |
| ff | 1.98 | 105 | 0.918 | 0.909 | +1.0 | 457 | 401 | +14 | 417 | model ran |
| sf | 1.62 | -40 | 1.686 | 1.653 | +2.0 | 857 | 567 | +51 | 456 | model ran |
| sf | 1.62 | 27 | 1.573 | 1.551 | +1.4 | 673 | 467 | +44 | 479 | model ran |
| sf | 1.62 | 105 | 1.492 | 1.476 | +1.1 | 462 | 379 | +22 | 386 | model ran |
| sf | 1.8 | -40 | 1.272 | 1.249 | +1.8 | 758 | 580 | +31 | 519 | model ran |
| sf | 1.8 | 27 | 1.254 | 1.235 | +1.5 | 609 | 516 | +18 | 492 | model ran |
| sf | 1.8 | 105 | 1.239 | 1.227 | +1.0 | 505 | 438 | +15 | 438 | model ran |
| sf | 1.98 | -40 | 1.040 | 1.023 | +1.7 | 737 | 627 | +18 | 564 | model ran |
| sf | 1.98 | 27 | 1.057 | 1.044 | +1.3 | 647 | 564 | +15 | 540 | model ran |
| sf | 1.98 | 105 | 1.073 | 1.062 | +1.1 | 555 | 491 | +13 | 487 | model ran |
| fs | 1.62 | -40 | 1.460 | 1.438 | +1.5 | 433 | 285 | +52 | 359 | model ran |
| fs | 1.62 | 27 | 1.463 | 1.442 | +1.4 | 323 | 260 | +24 | 279 | model ran |
| fs | 1.62 | 105 | 1.463 | 1.448 | +1.0 | 271 | 220 | +23 | 240 | model ran |
| fs | 1.8 | -40 | 1.158 | 1.139 | +1.7 | 449 | 365 | +23 | 381 | model ran |
| fs | 1.8 | 27 | 1.193 | 1.176 | +1.4 | 402 | 333 | +21 | 351 | model ran |
| fs | 1.8 | 105 | 1.225 | 1.213 | +1.0 | 346 | 288 | +20 | 308 | model ran |
| fs | 1.98 | -40 | 0.971 | 0.957 | +1.4 | 517 | 435 | +19 | 446 | model ran |
| fs | 1.98 | 27 | 1.019 | 1.006 | +1.3 | 479 | 400 | +20 | 415 | model ran |
| fs | 1.98 | 105 | 1.065 | 1.056 | +0.9 | 413 | 351 | +18 | 368 | model ran |
