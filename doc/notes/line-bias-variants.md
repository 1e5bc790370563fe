# Line bias variants for the spread between dies

## 1. Problem

One minimum NMOS replica unit (nfet_01v8 0.42/0.15) sets the gate of all 162 NMOS starving units of the line, and its threshold draw has a kit sigma of 55.45 mV. It takes 8.62 % of the 8.77 % LSB sigma on RANGE low and 25.56 % of 25.88 % on RANGE high at ss_000C_1v70 (design note on the line spread shares). The architecture's budget (section 10, matching between dies) asks for about 7 % and 10 %, and for at least 29 of 30 dies inside 70 to 130 ps and 140 to 260 ps. The variants below change the two replicas, their feeds and the compensation of their loops, and the two centred ones also the range switch of the reference and the mirror. Each was measured on the schematic line with the same benches.

## 2. Variants

| Name | Replica, each polarity | Feeds (VBP / VBN units of 24 / 48) | Drain network, each replica | Other changes |
|---|---|---|---|---|
| Today | one line unit (nfet 0.42/0.15, pfet 0.84/0.15) | 24 / 48 | none | |
| Long k = 2 | one device at the unit's W/L, twice as long (nfet 0.84/0.3, pfet 1.68/0.3) | 30 / 36 | 100 kohm + 0.8 pF (N), 80 kohm + 1.25 pF (P) | |
| Long k = 4 | one device four times as long (nfet 1.68/0.6, pfet 3.36/0.6) | 39 / 23 | 60 kohm + 1.8 pF | |
| Array k = 2 | two chains of two line units | 24 / 48 | 80 kohm + 0.8 pF | |
| Array k = 3 | three chains of three line units | 24 / 48 | 80 kohm + 0.8 pF | |
| Array k = 3, centred | three chains of three line units | 20 / 36 | 80 kohm + 0.8 pF | XR2 equal to XR1, so RANGE doubles R; 10 of 26 VBN diode units switched (16 fixed); amplifier tails 5/8 I_REF |
| Array k = 4, centred | four chains of four line units | 19 / 34 | 80 kohm + 0.8 pF | as the centred k = 3 |

The drain network is a res_high_po resistor from the replica drain to a MIM capacitor on the rail. It carries no DC current and holds the drain's resistance near the resistor's value above a few MHz, which lifts the loop's second pole. The resistor to a decoupled half-supply node that the design review suggests (finding R21) latched the operating point in both studies: the amplifiers' systematic offset of about 30 mV drives a current through the resistor into the 250 kohm divider node, whose shift feeds back through both amplifiers (half near 1.0 to 1.4 V).

## 3. Figures

All figures are from the schematic at the commits of section 6. The spread is sigma over mean over samples 10001 to 10010 at ss_000C_1v70. A variant that adds devices changes every later device's draw under the same seed (design note on the line spread shares, section 7), so the variants' ten seeds are not the same dies as today's. Today's ten seeds are the first ten of the 30-seed baseline.

| Figure | Today | Long k = 2 | Long k = 4 | Array k = 2 | Array k = 3 | Array k = 3, centred | Array k = 4, centred |
|---|---|---|---|---|---|---|---|
| Spread low / high, 10 seeds | 11.05 / 26.72 % (30 seeds: 9.48 / 24.30 %) | 3.42 / 6.64 % | 3.15 / 6.32 % | 6.37 / 15.86 % | 3.46 / 9.45 % | 2.40 / 5.73 % | 2.54 / 5.87 % |
| tt delay_100 / delay_200 (ratio) | 79.009 / 153.85 ps (1.947) | 79.454 / 149.92 (1.887) | 79.464 / 156.62 (1.971) | 74.007 / 125.94 (1.702) | 72.251 / 118.31 (1.638) | 79.014 / 153.51 (1.943) | 79.515 / 152.72 (1.921) |
| ss | 95.953 / 180.46 (1.881) | 118.81 / 285.5 (2.403) | 126.77 / 339.08 (2.675) | 91.458 / 151.50 (1.657) | 89.781 / 143.25 (1.596) | 97.279 / 185.90 (1.911) | 97.990 / 185.61 (1.894) |
| ff | 68.965 / 142.54 (2.067) | 59.239 / 97.541 (1.647) | 57.204 / 94.616 (1.654) | 62.633 / 107.67 (1.719) | 60.622 / 99.379 (1.639) | 66.519 / 129.54 (1.947) | 66.649 / 127.67 (1.916) |
| linebias_margin tt / ss / ff | 54.62 / 55.18 / 60.70 deg | 56.45 / 56.42 / 57.84 | 59.94 / 58.70 / 62.43 | 62.45 / 63.69 / 60.01 | 60.29 / 61.89 / 58.13 | 59.40 / 61.49 / 55.59 | 58.35 / 60.66 / 54.22 |
| Start-up settle tt / ss / ff | 1.197 / 1.612 / 0.848 us | 1.482 / 1.916 / 1.086 | 1.520 / 1.968 / 1.109 | 1.397 / 1.829 / 1.034 | 1.425 / 1.849 / 1.061 | 1.316 / 1.740 / 0.955 | 1.311 / 1.734 / 0.983 |
| Supply shift low / high (tt) | 10.803 / 7.011 % | 11.599 / 12.851 % | 11.915 / 13.864 % | 12.292 / 9.599 % | 12.819 / 10.294 % | 11.827 / 9.899 % | 11.896 / 10.25 % |
| Static current (tt, RANGE low) | 112.82 uA | +0.08 uA | +3.34 uA | +0 | +0 | -10.18 uA | -12.71 uA |
| Least headroom at ss | 61.6 mV | 60.4 mV | 60.8 mV | 60.7 mV | 60.2 mV | 53.4 mV | 53.5 mV |
| MIM added | | 1025 um² | 1800 um² | 800 um² | 800 um² | 800 um² | 800 um² |

Each seed at ss_000C_1v70, delay_100 / delay_200 in ps:

| Sample | Long k = 2 | Long k = 4 | Array k = 2 | Array k = 3 | Array k = 3, centred | Array k = 4, centred |
|---|---|---|---|---|---|---|
| 10001 | 115.587 / 251.047 | 124.480 / 300.876 | 89.062 / 133.382 | 86.981 / 128.048 | 93.012 / 155.493 | 102.535 / 196.249 |
| 10002 | 115.031 / 249.906 | 129.870 / 333.772 | 93.600 / 157.003 | 88.642 / 138.175 | 95.518 / 171.282 | 101.325 / 190.429 |
| 10003 | 109.056 / 226.248 | 126.492 / 316.685 | 84.915 / 120.032 | 83.771 / 116.706 | 90.979 / 154.735 | 98.068 / 178.492 |
| 10004 | 115.268 / 256.280 | 116.540 / 267.992 | 102.050 / 195.802 | 90.761 / 143.818 | 94.517 / 166.396 | 95.143 / 169.396 |
| 10005 | 118.530 / 265.608 | 123.057 / 294.320 | 101.838 / 185.031 | 95.470 / 164.307 | 97.984 / 179.389 | 99.031 / 180.287 |
| 10006 | 122.328 / 280.993 | 125.463 / 309.717 | 93.012 / 150.936 | 89.770 / 137.027 | 98.262 / 183.236 | 97.757 / 176.064 |
| 10007 | 116.218 / 252.810 | 127.256 / 314.165 | 93.484 / 156.699 | 88.398 / 131.765 | 94.769 / 167.301 | 97.704 / 175.834 |
| 10008 | 116.418 / 257.483 | 121.950 / 290.962 | 87.463 / 130.042 | 87.367 / 128.305 | 96.388 / 171.052 | 95.109 / 161.556 |
| 10009 | 119.610 / 270.907 | 128.973 / 324.607 | 98.683 / 169.796 | 91.225 / 147.305 | 97.327 / 179.661 | 95.652 / 167.729 |
| 10010 | 122.793 / 286.364 | 127.960 / 322.783 | 89.121 / 139.352 | 90.295 / 143.424 | 96.546 / 176.049 | 99.169 / 183.452 |

Every seed's line ran on both ranges in every variant (the bench reads TAP15).

## 4. Systematic error over the corners

A line unit biased from the replica's gate, with its drain at half the supply, carries the current below relative to the replica's feed (scratch operating points; today's replica gives -1.1 to -1.4 % on the NMOS side and 0 to +0.4 % on the PMOS side).

| Variant | NMOS low, ss / tt / ff | NMOS high, ss / tt / ff | PMOS low, ss / tt / ff | PMOS high, ss / tt / ff |
|---|---|---|---|---|
| Long k = 2 | -57 / -32 / -4 % | -72 / -42 / -3 % | +45 / +72 / +95 % | +114 / +170 / +227 % |
| Array k = 2 | +7.5 / +9.5 / +15.6 % | +23 / +25 / +36 % | +17 / +20 / +22 % | +30 / +37 / +44 % |

The long device's threshold and drain dependence differ from the minimum-length unit's, and the difference moves with the process corner (tt at 0, 27 and 70 C moves it by under 10 %). One feed count centres one corner, and the others follow the table: the long k = 2 line lands near 142 / 347 ps at ss and 72 / 120 ps at ff once scaled by today's ratio of extraction to schematic (an estimate), outside both windows. It also gives back the supply compensation of the replica bias (finding R9): RANGE high moves 12.85 % (k = 2) and 13.86 % (k = 4) over the supply, against the 12 % budget. A scratch stack of two minimum units as one device (no network) still moved from 0.79 at ss to 1.28 to 1.63 at ff.

The array keeps each device at the unit's own length, so its error is smaller and moves less. Its units carry less current than one unit at the same gate voltage, because the upper units see body effect and the lower ones, at a small V_DS, see no drain-induced barrier lowering. Tying each unit's body to its own source removed about a third of the error in a scratch run at tt (k = 2: NMOS +3 / +17 %, PMOS +13 / +28 %), but needs a deep n-well for the NMOS units and was not taken. The error is larger on RANGE high, so the array shortens RANGE high more than RANGE low (k = 3: -6.4 to -12.1 % on RANGE low, -20.6 to -30.3 % on RANGE high over the corners). It also narrows the range ratio's spread over the corners: 1.596 to 1.639 at k = 3 against 1.881 to 2.067 today, since the error grows from ss to ff while the element's starved share does too.

The centred arrays take the error out at tt. Their feeds carry less current (2.5 I_REF into the NMOS replica and 2.25 I_REF into the PMOS one), so that a line unit with its drain at half the supply carries today's 30.2 uA on RANGE low, and six more switched diode units in the mirror lower RANGE high by the array's larger error there. One switched unit moves delay_200 by about 3.7 ps (2.4 %) at tt and leaves delay_100 alone, which is not the step under 1 % of the line current ratio that the range share needs. The rest of the error follows the corners: the centred k = 3 line runs 1.4 / 3.0 % slow at ss and 3.6 / 9.1 % fast at ff against today's (RANGE low / high). Scaled by today's ratio of extraction to schematic at each corner (an estimate), it lands near 116 / 226 ps at ss and 80 / 159 ps at ff, inside both windows. The range ratio then runs from 1.911 to 1.947 over the three corners, against 1.881 to 2.067 today. With r taken from a line unit's own current on the two ranges, the starved share of the element is 0.570 / 0.533 / 0.620 at tt / ss / ff for the centred k = 3 (0.568 / 0.527 / 0.638 today).

With the amplifier tails at I_REF/2 the centred arrays settled in 2.0245 us (k = 3) and 2.1222 us (k = 4) at ss, over the 2 us row: the larger switched share also lowers the tail current on RANGE high, and VBNL and VBPL slew into their 1.8 pF at that current. Tails of 5/8 I_REF settle in 1.74 and 1.73 us and raise the margin at ff from 53.12 to 55.59 deg (k = 3). They cost about 8 mV of headroom on the VBPL amplifier's tail (53.4 mV at ss against the 50 mV floor). Cutting the feeds saves more than the tails add, so the static current falls by about 10 uA.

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
| Array k = 3, centred | c31ac3a | f46e41b |
| Array k = 4, centred | 534b03f | c31ac3a |
| Array k = 3, centred, drawn | 69d46c1 | c31ac3a |

The drawn runs of section 7 are `signoff sim signoff/tdc_line.toml line --corner tt_027C_1v80,ss_000C_1v70,ff_070C_1v90` and `signoff sim signoff/tdc.toml linearity --corner tt_027C_1v80,ss_000C_1v70,ff_070C_1v90 --samples 0`, from the worktree of commit 69d46c1 after `make layout`.

The study commits are joined to the project's history by merges that keep the product's files, since no variant is built yet. Their cells and benches differ from the product's as section 2 gives, and their loop and reference benches follow the arrays (the reference bench's line_n, line_p and line_ratio then read the replica feed, not a line unit). The centred variants' power is a scratch operating point of the reference, mirror, line bias and line at tt, not the power bench.

## 7. Drawn

The centred k = 3 line bias and the mirror's 26 diode units were drawn by their scripts (layout/tdc_linebias.py, layout/tdc_mirror.py, with the resistor serpentine now one method of layout/painter.py) at commit 69d46c1: `signoff run signoff/tdc_line.toml --only drc,lvs` and the same for signoff/tdc_mirror.toml pass DRC and LVS (187 devices and 102 nets matched on the line's top level). Each array's nine units stand together at the end of the loads group, with no dummies of their own. From that commit, with the drawn line and mirror extracted and the other blocks from their schematics:

| Bench | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 |
|---|---|---|---|
| line, delay_100 / delay_200 | 94.948 / 187.367 ps | 116.294 / 225.822 ps | 80.505 / 158.789 ps |
| linearity, lsb_100 / lsb_200 (ratio) | 94.949 / 187.371 ps (1.9734) | 116.291 / 225.834 ps (1.942) | 80.507 / 158.784 ps (1.9723) |

Against today's whole run (94.933 / 187.837, 114.645 / 219.099 and 83.542 / 175.043 ps, ratio 1.9786 / 1.9111 / 2.0953) the ratio's spread over the corners falls from 0.184 to 0.031, and every LSB stays inside its window. The stretch rows lsb_100_tight and lsb_200_tight (85 to 115 and 170 to 230 ps) miss at ss and ff on RANGE low and at ff on RANGE high (158.784 ps): the array's error moves RANGE high by 1.42 from ss to ff against 1.25 today, more than the stretch window's 1.35. The mismatch seeds, the loop, start-up and supply on the extraction, and the model and converter benches were not run on these cells.

## 8. Choice

The centred array of k = 3 is the variant to build: 2.40 / 5.73 % over ten seeds, inside the budget of about 7 / 10 % with room for the extraction, every other row held on the schematic, R doubled by equal units, and a range ratio that moves by 0.036 over the corners. The array of k = 4 gives no smaller spread over ten seeds (2.54 / 5.87 %), since the replica no longer dominates. It was drawn at commit 69d46c1 (section 7) and went into the product at commit fcda6bb (section 9).

## 9. In the product

The centred k = 3 line bias and the 26-unit mirror went into the product at commit fcda6bb. Four fine units, each five of the mirror's units in series, were then added to the range share at commit 1a62e6c, so that one step of the share moves the line current ratio by about 0.7 % (reference bench, schematic). With the drawn line and mirror extracted and the other blocks from their schematics:

| Bench | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 |
|---|---|---|---|
| linearity, lsb_100 / lsb_200 (ratio), commit 1a62e6c | 94.949 / 190.865 ps (2.0102) | 116.291 / 230.115 ps (1.9788) | 80.430 / 161.783 ps (2.0115) |
| line, starved share of the RANGE low element delay, commit 1a62e6c | 0.4318 | 0.4168 | 0.4310 |
| linearity, 30 seeds, commit bdd4be0 | | LSB_100 108.71 to 120.49 ps (2.93 %), LSB_200 186.19 to 239.40 ps (7.02 %), ratio 1.713 to 2.016; 30 of 30 inside both windows | |

The 30 seeds on the extraction spread 2.93 / 7.02 %, close to the ten schematic seeds of section 3 (2.40 / 5.73 %) and to the 30 schematic line bench seeds of the design note on the line spread shares, section 9 (2.83 / 7.10 %). The whole .ci/run of the datasheet's run W holds every row with these cells.
