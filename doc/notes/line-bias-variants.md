# Line bias variants for the spread between dies

## 1. Problem

One minimum NMOS replica unit (nfet_01v8 0.42/0.15) sets the gate of all 162 NMOS starving units of the line, and its threshold draw has a kit sigma of 55.45 mV. It takes 8.62 % of the 8.77 % LSB sigma on RANGE low and 25.56 % of 25.88 % on RANGE high at ss_000C_1v70 (design note on the line spread shares). The architecture's budget (section 10, matching between dies) asks for about 7 % and 10 %, and for at least 29 of 30 dies inside 70 to 130 ps and 140 to 260 ps. The variants below change only the two replicas, their feeds and the compensation of their loops, and each was measured on the schematic line with the same benches.

## 2. Variants

| Name | Replica, each polarity | Feeds (VBP / VBN units of 24 / 48) | Drain network, each replica | Other changes |
|---|---|---|---|---|
| Today | one line unit (nfet 0.42/0.15, pfet 0.84/0.15) | 24 / 48 | none | |
| Long k = 2 | one device at the unit's W/L, twice as long (nfet 0.84/0.3, pfet 1.68/0.3) | 30 / 36 | 100 kohm + 0.8 pF (N), 80 kohm + 1.25 pF (P) | |
| Long k = 4 | one device four times as long (nfet 1.68/0.6, pfet 3.36/0.6) | 39 / 23 | 60 kohm + 1.8 pF | |
| Array k = 2 | two chains of two line units | 24 / 48 | 80 kohm + 0.8 pF | |
| Array k = 3 | three chains of three line units | 24 / 48 | 80 kohm + 0.8 pF | |

The drain network is a res_high_po resistor from the replica drain to a MIM capacitor on the rail. It carries no DC current and holds the drain's resistance near the resistor's value above a few MHz, which lifts the loop's second pole. The resistor to a decoupled half-supply node that the design review suggests (finding R21) latched the operating point in both studies: the amplifiers' systematic offset of about 30 mV drives a current through the resistor into the 250 kohm divider node, whose shift feeds back through both amplifiers (half near 1.0 to 1.4 V).

## 3. Figures

All figures are from the schematic at the commits of section 6. The spread is sigma over mean over samples 10001 to 10010 at ss_000C_1v70. A variant that adds devices changes every later device's draw under the same seed (design note on the line spread shares, section 7), so the variants' ten seeds are not the same dies as today's. Today's ten seeds are the first ten of the 30-seed baseline.

| Figure | Today | Long k = 2 | Long k = 4 | Array k = 2 | Array k = 3 |
|---|---|---|---|---|---|
| Spread low / high, 10 seeds | 11.05 / 26.72 % (30 seeds: 9.48 / 24.30 %) | 3.42 / 6.64 % | 3.15 / 6.32 % | 6.37 / 15.86 % | 3.46 / 9.45 % |
| tt delay_100 / delay_200 (ratio) | 79.009 / 153.85 ps (1.947) | 79.454 / 149.92 (1.887) | 79.464 / 156.62 (1.971) | 74.007 / 125.94 (1.702) | 72.251 / 118.31 (1.638) |
| ss | 95.953 / 180.46 (1.881) | 118.81 / 285.5 (2.403) | 126.77 / 339.08 (2.675) | 91.458 / 151.50 (1.657) | 89.781 / 143.25 (1.596) |
| ff | 68.965 / 142.54 (2.067) | 59.239 / 97.541 (1.647) | 57.204 / 94.616 (1.654) | 62.633 / 107.67 (1.719) | 60.622 / 99.379 (1.639) |
| linebias_margin tt / ss / ff | 54.62 / 55.18 / 60.70 deg | 56.45 / 56.42 / 57.84 | 59.94 / 58.70 / 62.43 | 62.45 / 63.69 / 60.01 | 60.29 / 61.89 / 58.13 |
| Start-up settle tt / ss / ff | 1.197 / 1.612 / 0.848 us | 1.482 / 1.916 / 1.086 | 1.520 / 1.968 / 1.109 | 1.397 / 1.829 / 1.034 | 1.425 / 1.849 / 1.061 |
| Supply shift low / high (tt) | 10.803 / 7.011 % | 11.599 / 12.851 % | 11.915 / 13.864 % | 12.292 / 9.599 % | 12.819 / 10.294 % |
| Static current (tt, RANGE low) | 112.82 uA | +0.08 uA | +3.34 uA | +0 | +0 |
| Least headroom at ss | 61.6 mV | 60.4 mV | 60.8 mV | 60.7 mV | 60.2 mV |
| MIM added | | 1025 um² | 1800 um² | 800 um² | 800 um² |

Each seed at ss_000C_1v70, delay_100 / delay_200 in ps:

| Sample | Long k = 2 | Long k = 4 | Array k = 2 | Array k = 3 |
|---|---|---|---|---|
| 10001 | 115.587 / 251.047 | 124.480 / 300.876 | 89.062 / 133.382 | 86.981 / 128.048 |
| 10002 | 115.031 / 249.906 | 129.870 / 333.772 | 93.600 / 157.003 | 88.642 / 138.175 |
| 10003 | 109.056 / 226.248 | 126.492 / 316.685 | 84.915 / 120.032 | 83.771 / 116.706 |
| 10004 | 115.268 / 256.280 | 116.540 / 267.992 | 102.050 / 195.802 | 90.761 / 143.818 |
| 10005 | 118.530 / 265.608 | 123.057 / 294.320 | 101.838 / 185.031 | 95.470 / 164.307 |
| 10006 | 122.328 / 280.993 | 125.463 / 309.717 | 93.012 / 150.936 | 89.770 / 137.027 |
| 10007 | 116.218 / 252.810 | 127.256 / 314.165 | 93.484 / 156.699 | 88.398 / 131.765 |
| 10008 | 116.418 / 257.483 | 121.950 / 290.962 | 87.463 / 130.042 | 87.367 / 128.305 |
| 10009 | 119.610 / 270.907 | 128.973 / 324.607 | 98.683 / 169.796 | 91.225 / 147.305 |
| 10010 | 122.793 / 286.364 | 127.960 / 322.783 | 89.121 / 139.352 | 90.295 / 143.424 |

Every seed's line ran on both ranges in every variant (the bench reads TAP15).

## 4. Systematic error over the corners

A line unit biased from the replica's gate, with its drain at half the supply, carries the current below relative to the replica's feed (scratch operating points; today's replica gives -1.1 to -1.4 % on the NMOS side and 0 to +0.4 % on the PMOS side).

| Variant | NMOS low, ss / tt / ff | NMOS high, ss / tt / ff | PMOS low, ss / tt / ff | PMOS high, ss / tt / ff |
|---|---|---|---|---|
| Long k = 2 | -57 / -32 / -4 % | -72 / -42 / -3 % | +45 / +72 / +95 % | +114 / +170 / +227 % |
| Array k = 2 | +7.5 / +9.5 / +15.6 % | +23 / +25 / +36 % | +17 / +20 / +22 % | +30 / +37 / +44 % |

The long device's threshold and drain dependence differ from the minimum-length unit's, and the difference moves with the process corner (tt at 0, 27 and 70 C moves it by under 10 %). One feed count centres one corner, and the others follow the table: the long k = 2 line lands near 142 / 347 ps at ss and 72 / 120 ps at ff once scaled by today's ratio of extraction to schematic (an estimate), outside both windows. It also gives back the supply compensation of the replica bias (finding R9): RANGE high moves 12.85 % (k = 2) and 13.86 % (k = 4) over the supply, against the 12 % budget. A scratch stack of two minimum units as one device (no network) still moved from 0.79 at ss to 1.28 to 1.63 at ff.

The array keeps each device at the unit's own length, so its error is smaller and moves less. Its units carry less current than one unit at the same gate voltage, because the upper units see body effect and the lower ones, at a small V_DS, see no drain-induced barrier lowering. Tying each unit's body to its own source removed about a third of the error in a scratch run at tt (k = 2: NMOS +3 / +17 %, PMOS +13 / +28 %), but needs a deep n-well for the NMOS units and was not taken. The error is larger on RANGE high, so the array shortens RANGE high more than RANGE low (k = 3: -6.4 to -12.1 % on RANGE low, -20.6 to -30.3 % on RANGE high over the corners). It also narrows the range ratio's spread over the corners: 1.596 to 1.639 at k = 3 against 1.881 to 2.067 today, since the error grows from ss to ff while the element's starved share does too.

## 5. Compensation

Without the network the loops lose their margin: 30.0 deg (array k = 2) and 20.5 deg (array k = 3) at tt, 8.99 deg worst for the long k = 2 and a negative margin on the PMOS side for the long k = 4. With the network every variant holds 56 to 64 deg at the three corners. The network draws no current and costs its MIM area and about 0.2 us of start-up at ss (the capacitor charges during the slew and gives its charge back into the drain), which leaves 0.03 to 0.17 us of the 2 us row. The array's crossover on RANGE high falls from 14.5 to 7.1 MHz. A lighter network for the array k = 2 (160 kohm, 0.2 pF) gave 53.2 deg at tt and 1.713 us at ss in scratch runs, and 47.9 deg at k = 3.

## 6. Runs

All runs are `signoff sim` on the schematic (`--schematic`) from an exported tree of the commit named, each in a folder of its own. Spread: `signoff sim signoff/tdc_line.toml line --corner ss_000C_1v70 --schematic --samples 10 --seed 1`. Nominal: the same bench at tt_027C_1v80, ss_000C_1v70 and ff_070C_1v90. Loop, start-up and supply: `signoff sim signoff/tdc.toml loop|startup|supply` at the three corners (supply at tt only). Headroom: `signoff sim corners/offline.toml reference --corner ss_000C_1v70 --schematic` and scratch operating points. The error of section 4 and the compensation trials without a network are scratch operating points and AC decks in run folders outside the project.

| Variant | Commit of the study | Based on |
|---|---|---|
| Today | a7597fe | |
| Long k = 2 | 01305d5 | a7597fe |
| Long k = 4 | cfa9bc9 | a7597fe |
| Array k = 2 | cff694b | a7597fe |
| Array k = 3 | f46e41b | cff694b |

The studies' commits stay on their own branches outside the product, since no variant is taken in this landing. Their cells differ from the product's only as section 2 gives.
