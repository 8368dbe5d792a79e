# Read-access model over process, supply and temperature

The model ran its block simulations at every process, at 1.62, 1.8 and 1.98 V and at -40, 27
and 105 C, on the extracted column and bitcell. Beside each point are the read bench's figures
on the whole macro from `make crossings` (doc/crossings.md), where that table holds the point.

Made by `make shmoo` (`python3 -m zamline.shmoo --jobs 4`), 45 runs, 40 core-minutes.

| Process | vdd (V) | temp (C) | Model access (ns) | Transistor access (ns) | Error (%) | Model split (mV) | Transistor split (mV) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 1.580 | 1.665 | -5.1 | 426 | 346 | model ran |
| tt | 1.62 | 27 | 1.532 | 1.588 | -3.5 | 308 | 341 | model ran |
| tt | 1.62 | 105 | 1.491 | 1.546 | -3.6 | 266 | 313 | model ran |
| tt | 1.8 | -40 | 1.226 | 1.274 | -3.7 | 373 | 542 | model ran |
| tt | 1.8 | 27 | 1.237 | 1.278 | -3.2 | 349 | 347 | model ran |
| tt | 1.8 | 105 | 1.244 | 1.294 | -3.9 | 316 | 360 | model ran |
| tt | 1.98 | -40 | 1.017 | 1.055 | -3.6 | 369 | 416 | model ran |
| tt | 1.98 | 27 | 1.051 | 1.089 | -3.5 | 365 | 397 | model ran |
| tt | 1.98 | 105 | 1.081 | 1.130 | -4.3 | 345 | 449 | model ran |
| ss | 1.62 | -40 | 1.889 | 1.916 | -1.4 | 370 | 320 | model ran |
| ss | 1.62 | 27 | 1.821 | 1.877 | -3.0 | 312 | 349 | model ran |
| ss | 1.62 | 105 | 1.762 | 1.840 | -4.2 | 262 | 323 | model ran |
| ss | 1.8 | -40 | 1.441 | 1.470 | -2.0 | 399 | 394 | model ran |
| ss | 1.8 | 27 | 1.452 | 1.534 | -5.4 | 365 | 403 | model ran |
| ss | 1.8 | 105 | 1.457 | 1.532 | -4.9 | 325 | 373 | model ran |
| ss | 1.98 | -40 | 1.180 | 1.248 | -5.4 | 418 | 540 | model ran |
| ss | 1.98 | 27 | 1.222 | 1.292 | -5.4 | 398 | 483 | model ran |
| ss | 1.98 | 105 | 1.257 | 1.323 | -5.0 | 358 | 426 | model ran |
| ff | 1.62 | -40 | 1.318 | 1.392 | -5.3 | 365 | 396 | model ran |
| ff | 1.62 | 27 | 1.289 | 1.354 | -4.8 | 313 | 335 | model ran |
| ff | 1.62 | 105 | 1.266 | 1.324 | -4.4 | 277 | 306 | model ran |
| ff | 1.8 | -40 | 1.040 | 1.072 | -3.0 | 351 | 357 | model ran |
| ff | 1.8 | 27 | 1.053 | 1.124 | -6.3 | 342 | 409 | model ran |
| ff | 1.8 | 105 | 1.065 | 1.130 | -5.7 | 315 | 383 | model ran |
| ff | 1.98 | -40 | 0.871 | 0.888 | -1.9 | 340 | 462 | model ran |
| ff | 1.98 | 27 | 0.902 | 0.932 | -3.2 | 352 | 470 | model ran |
| ff | 1.98 | 105 | 0.931 | 0.972 | -4.3 | 333 | 440 | model ran |
| sf | 1.62 | -40 | 1.703 | 1.763 | -3.4 | 563 | 576 | model ran |
| sf | 1.62 | 27 | 1.593 | 1.645 | -3.2 | 404 | 411 | model ran |
| sf | 1.62 | 105 | 1.507 | 1.558 | -3.3 | 337 | 406 | model ran |
| sf | 1.8 | -40 | 1.282 | 1.354 | -5.3 | 476 | 663 | model ran |
| sf | 1.8 | 27 | 1.265 | 1.332 | -5.0 | 405 | 447 | model ran |
| sf | 1.8 | 105 | 1.249 | 1.304 | -4.2 | 358 | 446 | model ran |
| sf | 1.98 | -40 | 1.047 | 1.107 | -5.4 | 396 | 537 | model ran |
| sf | 1.98 | 27 | 1.066 | 1.104 | -3.5 | 389 | 590 | model ran |
| sf | 1.98 | 105 | 1.081 | 1.148 | -5.8 | 371 | 462 | model ran |
| fs | 1.62 | -40 | 1.522 | 1.617 | -5.9 | 252 | 296 | model ran |
| fs | 1.62 | 27 | 1.515 | 1.603 | -5.5 | 239 | 253 | model ran |
| fs | 1.62 | 105 | 1.505 | 1.562 | -3.6 | 208 | 242 | model ran |
| fs | 1.8 | -40 | 1.201 | 1.253 | -4.2 | 318 | 341 | model ran |
| fs | 1.8 | 27 | 1.232 | 1.300 | -5.2 | 302 | 317 | model ran |
| fs | 1.8 | 105 | 1.258 | 1.309 | -3.9 | 271 | 299 | model ran |
| fs | 1.98 | -40 | 1.004 | 1.052 | -4.5 | 341 | 397 | model ran |
| fs | 1.98 | 27 | 1.051 | 1.108 | -5.2 | 330 | 384 | model ran |
| fs | 1.98 | 105 | 1.093 | 1.148 | -4.8 | 311 | 363 | model ran |
