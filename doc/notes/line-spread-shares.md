# Device group shares of the LSB spread between dies

The LSB of a die follows the current of the line's starving units, and that current is set for all 162 units of a polarity by one replica unit, its feed, its amplifier, the bias mirror and the reference. A threshold error in any of these moves every element together. This note gives each device group's share of the LSB sigma on both ranges and of the range ratio, at ss_000C_1v70 on the schematic line, and compares their sum with the line bench's 30 mismatch seeds. The runs are listed in section 8 and in doc/runs.md, section 7. Sections 1 to 8 are for the single replica unit of commit 98e0753, and section 9 repeats the table for the arrays of nine units that replaced it.

## 1. Method

The shares bench (benches/shares.sp, in corners/offline.toml, `make shares`) holds the circuit of the line bench: reference, mirror, arm latch, line and bank from their schematics, with the estimated wires between line and bank. In one ngspice session it raises |V_T| of every device of one group by 5 mV, runs the line on RANGE low and high, prints the mean element delay from TAP1 to TAP15, and puts the devices back. The step is an `alter` of BSIM4's instance parameter delvto, added to the value that the kit's corner and mismatch expressions have already set. ngspice-45 applies the new value at the next analysis without a reset. In a scratch operating point (run E) at ss_000C_1v70 the threshold of a single nfet_01v8 0.42/0.15 moved from 853.25 to 858.24 mV for +5 mV of delvto, and pfet_01v8 0.84/0.15, pfet_01v8_lvt 4/4 and nfet_01v8_lvt 4/0.5 moved by 4.98, 5.00 and 4.99 mV (a PMOS threshold is negative in BSIM4, so its |V_T| rises when delvto falls). In a scratch copy of the bench with operating points in place of the transients (run E), the replica and feed units' |V_T| moved by 4.99 to 5.00 mV.

Each group's share of the LSB sigma is

    share = |S| · sigma_VT / sqrt(n)

where S is the LSB change per volt of a common step on all n units of the group and sigma_VT is the kit's sigma of one unit. Groups whose devices do not sit in parallel (each amplifier's input pair and load, the reference's three PMOS pairs, the reset devices, the two resistors of R) are stepped one part at a time, and the parts add in power. The share of the ratio LSB_200/LSB_100 is taken the same way from the ratio's change. The replica units are stepped by +5 and -5 mV and taken at the central difference.

Only the line units of elements 2 to 15 are stepped, since the LSB is the mean of those 14 elements and elements 0, 1, 16 and 17 only launch or load the span. Each has 9 units a polarity, so n is 126.

Two groups are resistors. The half-supply divider is stepped by 20 nA into its node, and its sensitivity is taken per volt at that node, whose sigma is VDD/2 · sigma_R / sqrt(2) for two equal units (0.94 mV). R of the reference is stepped by a 50 nA current across each unit, which acts to first order as a relative change of I/I_R, with I_R read as MN2's drain current (9.53 uA on RANGE low, 4.33 uA on RANGE high).

The bench names devices by their schematic hierarchy, so it runs with `--schematic` only. Its cases are split into three parts (`--at part=1,2,3`) of 12 to 15 cases, about 45 to 70 minutes each beside other runs.

## 2. Kit mismatch

signoff loads the kit's continuous models (libs.tech/combined). In them mismatch enters each MOSFET only through delvto, with a sigma of a coefficient over sqrt(W·L). Their deltox terms are commented out and no other parameter carries a draw, so toxe, voff and nfactor do not vary in any simulation of this project. The per-bin slopes of the libs.ref pm3 files are not loaded. In nfet_01v8 alone the draw is multiplied by the same geometry factor as the corner shift, (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W·L) + 0.999), which is 4.15 for the minimum unit. res_high_po varies the sheet resistance of its body by 2.06 % um / sqrt(W·L). Its head varies too, but it is a small part of these long resistors (section 5).

The sigmas at the project's sizes are given below (W/L in um).

| Device | Coefficient | Geometry factor | Sigma of one unit |
|---|---|---|---|
| nfet_01v8 | 3.356 mV um | yes | 55.45 mV (0.42/0.15), 12.74 (1.7/0.15), 7.15 (1/0.5), 4.52 (1/1), 1.44 (1/8), 0.54 (40/1) |
| nfet_01v8_lvt | 5.456 mV um | no | 3.86 mV (4/0.5) |
| pfet_01v8 | 5.856 mV um | no | 23.33 mV (0.42/0.15), 16.50 (0.84/0.15), 8.20 (3.4/0.15), 2.93 (2/2) |
| pfet_01v8_lvt | 10.89 mV um | no | 9.20 mV (4/0.35), 2.72 (4/4), 1.93 (16/2) |
| res_high_po | 2.06 % um | no | 0.156 % (0.35/500), 0.435 % (0.35/64), 0.412 % (0.35/71.5) |

A scratch deck drew 300 samples of single devices at ss (setseed and mc_source, run E) and gave 57.2, 1.45, 16.95, 2.93 and 3.75 mV for nfet_01v8 0.42/0.15, nfet_01v8 1/8, pfet_01v8 0.84/0.15, pfet_01v8_lvt 4/4 and nfet_01v8_lvt 4/0.5. The NMOS replica's own draws in the 30 seeds of section 4 spread 59.9 mV.

## 3. Shares

The nominal schematic line at ss_000C_1v70 has an element delay of 95.953 ps on RANGE low and 180.459 ps on RANGE high, a ratio of 1.8807 (run A, equal to the line bench's nominal). The table gives each group's share (run A, `python3 -m tdc.shares`). Sensitivities are per mV of |V_T| on every unit of the group at once (a positive step weakens the devices), per mV at the node for the divider, and per % of the resistor for R. Shares are in percent of the nominal LSB and, for the ratio, in ratio units. Where a group is stepped in parts, the sensitivities are listed in the order given.

| Block | Group | Devices (W/L um) | Units | Kit sigma | Sensitivity low | Sensitivity high | Share low (%) | Share high (%) | Share of ratio |
|---|---|---|---|---|---|---|---|---|---|
| line bias | NMOS replica unit (XMNR) | nfet_01v8 0.42/0.15 | 1 | 55.45 mV | -0.149 ps/mV | -0.832 ps/mV | 8.62 | 25.56 | 0.318 |
| line bias | PMOS replica unit (XMPR) | pfet_01v8 0.84/0.15 | 1 | 16.50 mV | -0.0473 | -0.264 | 0.81 | 2.41 | 0.030 |
| line bias | NMOS replica feed (XMPF) | pfet_01v8_lvt 4/4 | 24 | 2.72 mV | +0.225 | +1.006 | 0.13 | 0.31 | 0.003 |
| line bias | PMOS replica feed (XMNF) | nfet_01v8 1/8 | 48 | 1.44 mV | +0.142 | +0.701 | 0.03 | 0.08 | 0.001 |
| line bias | VBNL amplifier input pair (XMPIa, b) | pfet_01v8_lvt 4/0.35 | 1 + 1 | 9.20 mV | -0.0097, +0.0092 | -0.045, +0.043 | 0.13 | 0.32 | 0.004 |
| line bias | VBNL amplifier load (XMNLa, b) | nfet_01v8 1/1 | 1 + 1 | 4.52 mV | +0.0092, -0.0100 | +0.048, -0.052 | 0.06 | 0.18 | 0.002 |
| line bias | VBNL amplifier tail (XMPT) | pfet_01v8_lvt 4/4 | 4 | 2.72 mV | +0.0006 | +0.003 | 0.00 | 0.00 | 0.000 |
| line bias | VBPL amplifier input pair (XMNIa, b) | nfet_01v8_lvt 4/0.5 | 1 + 1 | 3.86 mV | -0.0111, +0.0067 | -0.030, +0.030 | 0.05 | 0.09 | 0.001 |
| line bias | VBPL amplifier load (XMPLa, b) | pfet_01v8 2/2 | 1 + 1 | 2.93 mV | -0.0008, -0.0024 | +0.014, -0.014 | 0.01 | 0.03 | 0.001 |
| line bias | VBPL amplifier tail (XMNT) | nfet_01v8 1/8 | 8 | 1.44 mV | +0.0002 | -0.0004 | 0.00 | 0.00 | 0.000 |
| line bias | Half-supply divider (XRH1, XRH2) | res_high_po 0.35/500 | 2 | 0.156 % | +0.0026 ps/mV | +0.018 ps/mV | 0.00 | 0.01 | 0.000 |
| mirror | VBN diode, fixed units | nfet_01v8 1/8 | 16 | 1.44 mV | -0.396 | -1.491 | 0.15 | 0.30 | 0.003 |
| mirror | VBN diode, switched share | nfet_01v8 1/8 | 4 | 1.44 mV | -0.003 | -0.376 | 0.00 | 0.15 | 0.003 |
| mirror | NMOS copy (XMN2) | nfet_01v8 1/8 | 16 | 1.44 mV | +0.294 | +1.350 | 0.11 | 0.27 | 0.003 |
| mirror | VBP diode (XMP1) | pfet_01v8_lvt 4/4 | 8 | 2.72 mV | -0.207 | -0.944 | 0.21 | 0.50 | 0.006 |
| reference | MN1, fixed units | nfet_01v8 1/0.5 | 13 | 7.15 mV | -0.0597 | -0.217 | 0.12 | 0.24 | 0.002 |
| reference | MN1, switched units | nfet_01v8 1/0.5 | 3 | 7.15 mV | -0.0122 | -0.001 | 0.05 | 0.00 | 0.001 |
| reference | MN2 | nfet_01v8 40/1 | 1 | 0.54 mV | +0.0012 | +0.003 | 0.00 | 0.00 | 0.000 |
| reference | PMOS mirror (MP1, MP2, MP3 pairs) | pfet_01v8_lvt 16/2 | 2 + 2 + 2 | 1.93 mV | -0.473, +0.035, +0.486 | -1.839, +0.137, +1.871 | 0.96 | 1.98 | 0.019 |
| reference | R (XR1, XR2) | res_high_po 0.35/64, 0.35/71.5 | 1 + 1 | 0.435, 0.412 % | +0.470, 0 ps/% | +0.687, +0.767 ps/% | 0.21 | 0.24 | 0.008 |
| line | NMOS starving units | nfet_01v8 0.42/0.15 | 126 | 55.45 mV | +0.157 | +0.859 | 0.81 | 2.35 | 0.029 |
| line | PMOS starving units | pfet_01v8 0.84/0.15 | 126 | 16.50 mV | +0.0461 | +0.259 | 0.07 | 0.21 | 0.003 |
| line | NMOS switches (XMN1) | nfet_01v8 1.7/0.15 | 14 | 12.74 mV | +0.0689 | +0.119 | 0.24 | 0.23 | 0.000 |
| line | PMOS switches (XMP2) | pfet_01v8 3.4/0.15 | 14 | 8.20 mV | +0.0686 | +0.124 | 0.16 | 0.15 | 0.000 |
| line | Reset devices (XMP1, XMN2) | pfet_01v8, nfet_01v8 0.42/0.15 | 14 + 14 | 23.33, 55.45 mV | -0.0020, +0.0006 | -0.003, +0.003 | 0.02 | 0.03 | 0.000 |
| | RSS of the table | | | | | | 8.77 | 25.88 | 0.322 |

Without the two replica units the other groups add up to 1.37 % on RANGE low and 3.2 % on RANGE high, of which the reference's PMOS mirror and the line's NMOS starving units are the largest. The switched units carry a share only on the range on which they conduct.

The replica steps are not linear over the kit's sigma. The NMOS replica's sensitivity is -0.1445 and -0.1540 ps/mV for the +5 and -5 mV steps on RANGE low, and -0.807 and -0.857 ps/mV on RANGE high. A step of one sigma (55.4 mV) gives the LSBs below against the central difference. The PMOS replica's step of one sigma (16.5 mV) stays within 0.3 ps of the line.

| NMOS replica step | LSB_100, ps (linear) | LSB_200, ps (linear) |
|---|---|---|
| +55.4 mV | 90.08 (87.68) | 147.60 (134.37) |
| -55.4 mV | 108.03 (104.22) | 245.89 (226.55) |

## 4. Against the seeds

The line bench ran 30 mismatch seeds at ss_000C_1v70 on the schematic (run B). Each seed's element delays and their ratio are listed below.

| Sample | delay_100_ps | delay_200_ps | Ratio |
|---|---|---|---|
| 10001 | 93.673 | 165.337 | 1.7651 |
| 10002 | 97.403 | 184.199 | 1.8911 |
| 10003 | 94.716 | 173.335 | 1.8300 |
| 10004 | 109.645 | 246.738 | 2.2503 |
| 10005 | 126.643 | 322.813 | 2.5490 |
| 10006 | 99.732 | 192.143 | 1.9266 |
| 10007 | 101.993 | 202.368 | 1.9841 |
| 10008 | 91.033 | 151.669 | 1.6661 |
| 10009 | 109.892 | 242.843 | 2.2098 |
| 10010 | 90.289 | 146.715 | 1.6249 |
| 10011 | 87.995 | 134.938 | 1.5335 |
| 10012 | 95.007 | 171.321 | 1.8032 |
| 10013 | 94.597 | 169.191 | 1.7885 |
| 10014 | 86.983 | 137.300 | 1.5785 |
| 10015 | 115.770 | 274.884 | 2.3744 |
| 10016 | 97.910 | 186.522 | 1.9050 |
| 10017 | 89.913 | 145.173 | 1.6146 |
| 10018 | 87.245 | 136.959 | 1.5698 |
| 10019 | 103.739 | 215.307 | 2.0755 |
| 10020 | 88.551 | 139.702 | 1.5776 |
| 10021 | 91.929 | 158.866 | 1.7281 |
| 10022 | 89.432 | 144.177 | 1.6121 |
| 10023 | 109.896 | 244.679 | 2.2265 |
| 10024 | 95.441 | 172.033 | 1.8025 |
| 10025 | 93.848 | 169.307 | 1.8041 |
| 10026 | 94.258 | 167.226 | 1.7741 |
| 10027 | 105.745 | 225.431 | 2.1318 |
| 10028 | 95.388 | 175.824 | 1.8432 |
| 10029 | 93.862 | 162.838 | 1.7349 |
| 10030 | 100.374 | 198.828 | 1.9809 |

The measured spread and the table's sum are compared below. With 30 seeds a sample sigma carries a standard error of about 13 % of itself.

| Figure | 30 seeds (run B) | RSS of the table (run A) |
|---|---|---|
| LSB_100 | mean 97.763 ps, sigma 9.271 ps, 9.48 % | 8.77 % |
| LSB_200 | mean 185.289 ps, sigma 45.031 ps, 24.30 % | 25.88 % |
| Ratio | mean 1.8719, sigma 0.2581 | 0.322 |

The seeds run from 86.98 to 126.64 ps on RANGE low and 134.94 to 322.81 ps on RANGE high. Six of them lie outside the LSB_200 window of 140 to 260 ps, and 25 have a ratio outside 1.9 to 2.1. The first ten seeds alone give 11.05 % and 26.72 %, with a ratio sigma of 0.289. The architecture (section 10) quotes 7.7 and 19.8 % for the schematic line from an earlier scratch copy of the bench with renamed hints, and the cause of the difference was not looked into. The committed line bench gives the figures above, which are the baseline for variants.

The linear sum lies 7 % under the seeds on RANGE low and 6 % over them on RANGE high, both within the seeds' own standard error. The NMOS replica's curvature (section 3) raises the spread above the linear sum, while on the weak side beyond one sigma the LSB stops falling (below), which lowers it on RANGE high. As a check of the table seed by seed, each seed's draws were read from its own deck (run C) and the LSB predicted from the table's sensitivities, with the replica units on the parabola through their two one-sigma steps. The prediction follows the seeds with a correlation of 0.971 on RANGE low and 0.980 on RANGE high, leaving 2.23 ps and 9.89 ps of sigma unexplained. The largest misses are seeds 10014 and 10018, whose NMOS replica draws (+129 and +154 mV) lie beyond the parabola's points: their LSB_200 stays near 137 ps, where the NMOS-starved stage has become fast and the element delay rests on the rest of the element.

## 5. Left out

- toxe, voff and nfactor do not vary in the kit's models that the project simulates (section 2), so they take no share in these runs. Silicon will add to them.
- The gate resistors XRGN and XRGP and the mirror's XR1 carry no DC current, and the MIM capacitors set none. The resistors' heads vary R of the reference by about 0.1 % (against 0.43 % for the body) and are left out.
- The range switches (XMS in the mirror and the reference, XMR), the start-up devices, the power-on clear and the RANGE inverter are either off or drop under 1 mV.
- The units of elements 0, 1, 16 and 17 only launch or load the measured span.
- The flip-flops take no part in the line bench. In the converter, LSB = (T15 - T1)/14 and each edge carries its flip-flop's time offset, so the flip-flops add (o15 - o1)/14. The linearity bench measured an offset sigma within a seed of 1.3 to 7.2 ps over 30 seeds at ss_000C_1v70 (extracted line, commit 0ba75f3, doc/runs.md section 3). Two independent offsets then give sqrt(2)·(1.3 to 7.2)/14 = 0.13 to 0.73 ps, that is 0.11 to 0.62 % of that run's mean LSB_100 (116.53 ps) and 0.06 to 0.33 % of its LSB_200 (219.54 ps).
- The table is linear and takes each group alone. The replica's large draws change the other groups' sensitivities too (section 4).
- The table is for the schematic line, since the bench cannot reach the extraction's renumbered devices. The line bench on the extraction gave 10.4 and 25.7 % over another draw (the architecture, section 10).

## 6. RANGE high

The NMOS replica unit dominates both ranges and the ratio: 8.62 of 8.77 % on RANGE low, 25.56 of 25.88 % on RANGE high, and 0.318 of 0.322 in the ratio. Two things make it so.

- Its sigma is 55.45 mV, 3.4 times that of the PMOS replica. The kit's coefficient for nfet_01v8 is the smaller one, but its geometry factor multiplies the draw by 4.15 at 0.42/0.15.
- Its sensitivity on RANGE high is 5.6 times that on RANGE low (0.46 against 0.16 % of the LSB per mV). On RANGE high the line runs at 1/2.65 of the current, so the starving units have less overdrive and their current moves more per mV of gate voltage, and the starved part is a larger share of the element, so a current error passes more fully into the LSB.

Every replica error appears in the line with the opposite sign, since the amplifier moves the gate of all 162 units to hold the replica at its current: the NMOS starving units' common step gives +0.157 and +0.859 ps/mV against the replica's -0.149 and -0.832 ps/mV. The 126 units average their own draws, so they take 2.35 % on RANGE high against the replica's 25.56 %.

The budget of the architecture (section 10, matching between dies) is about 10 % on RANGE high. The other groups take 4.0 % of it in power (the PMOS replica 2.41 % and the rest 3.2 %), which leaves about 9.2 % for the NMOS replica, that is a sigma under about 20 mV at today's sensitivity. A unit of twice the width and length (0.84/0.3) has a kit sigma of 12.37 mV, 4.5 times less than today's, since the geometry factor falls with the size as well as the area. A longer unit also changes the sensitivity and the centring, so each variant is measured again.

## 7. Seeds of the baseline

`signoff sim ... --samples 3 --seed 1` ran samples 10001 to 10003 (`.option seed=10001` and so on). Their decks are those of the same samples under `--samples 30 --seed 1`, and their element delays are equal to the last printed digit (93.6727 / 165.337, 97.403 / 184.199 and 94.7164 / 173.335 ps, run D). `--samples 10 --seed 1` therefore takes samples 10001 to 10010, the first ten of the baseline (from the numbering, not run). Since the kit draws each device's number in netlist order, a variant that adds, removes or reorders devices probably gives every later device another draw under the same seed. This was not checked here.

## 8. Runs

Runs A to D are at ss_000C_1v70 on the schematic (`--schematic`), each in a folder of its own. Run A simulated at commit 98e0753 and its table came from commit 1313acf. Runs B and D are at commit a7597fe, whose line bench and cells are those of the later commits. Run C is a scratch run on the decks of run B.

| Run | Command | Seeds | Figures |
|---|---|---|---|
| A | `signoff sim corners/offline.toml shares --corner ss_000C_1v70 --schematic --samples 0 --at part=N` for N = 1, 2, 3, one run each, then `python3 -m tdc.shares` on the three folders with `--seeds` on run B | nominal | sections 3 and 4; 61, 68 and 43 min wall beside other runs |
| B | `signoff sim signoff/tdc_line.toml line --corner ss_000C_1v70 --schematic --samples 30 --seed 1 -j 1` | 10001 to 10030 | section 4; 104 min wall |
| C | scratch copies of run B's sample decks and of the nominal deck, whose control section prints every stepped device's delvto and the resistors' values without an analysis, and a script that sums the table's changes for each seed | 10001 to 10030 | section 4 |
| D | `signoff sim signoff/tdc_line.toml line --corner ss_000C_1v70 --schematic --samples 3 --seed 1 -j 2` | 10001 to 10003 | section 7 |
| E | scratch decks with the kit's ss models at 0 C in ngspice-45. Single devices took an operating point before and after an `alter` of delvto, and 300 draws. A copy of the bench's cases (before commit 98e0753, with the same devices) took an operating point before and after each step | nominal, and 300 draws of single devices | sections 1 and 2 |

## 9. Arrays of nine units

The product's replicas are now arrays of nine line units, three stacks of three in parallel, with feeds of 20 and 36 units, tails of 5 and 10 units, 10 switched units in the mirror's share and R made of two equal units (design note on the line bias variants). The shares bench and table were brought to these cells at commit fa90458 and run again (runs F and G, ss_000C_1v70, schematic). Each replica case steps all nine units of an array together, and its one-sigma cases step them by one unit's sigma over 3 (18.48 mV for the NMOS array, 5.50 mV for the PMOS array). The mirror's four fine units (five units in series each, commit 1a62e6c) came later and are not in the table; each carries about 0.19 of a unit.

A scratch operating point of every case (run H) showed each step reaching as many devices as the cell holds, and every stepped threshold moving, by 5.000 mV for most and by 4.2 to 4.4 mV where the step also moved the device's source or body. Stepping one unit at a time at each position of a stack, the drain-side unit moved VBNL 1.75 times as far as the source-side unit (0.77 against 0.44 mV on RANGE low), and 2.1 times in the PMOS array. The arrays then act as 8.3 to 8.8 equal units, not 9, so the replica shares below are 1 to 4 % low. The table keeps n = 9.

The nominal schematic line has an element delay of 97.279 ps on RANGE low and 185.901 ps on RANGE high, a ratio of 1.9110 (run F, equal to the line bench's nominal).

| Block | Role | Devices (W/L um) | Units | Kit sigma | Sensitivity 100 | Sensitivity 200 | Unit | Share 100 (%) | Share 200 (%) | Share of ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| line bias | NMOS replica array | nfet_01v8 0.42/0.15 | 9 | 55.45 mV | -0.1579 | -0.8618 | ps/mV | 3.001 | 8.568 | 0.1063 |
| line bias | PMOS replica array | pfet_01v8 0.84/0.15 | 9 | 16.50 mV | -0.0523 | -0.3027 | ps/mV | 0.296 | 0.895 | 0.0115 |
| line bias | NMOS replica feed | pfet_01v8_lvt 4/4 | 20 | 2.72 mV | +0.19 | +0.93 | ps/mV | 0.119 | 0.305 | 0.0035 |
| line bias | PMOS replica feed | nfet_01v8 1/8 | 36 | 1.44 mV | +0.1313 | +0.6886 | ps/mV | 0.032 | 0.089 | 0.0011 |
| line bias | VBNL amplifier input pair | pfet_01v8_lvt 4/0.35 | 1 + 1 | 9.20 mV | -0.00444 / +0.0039 | -0.0152 / +0.0152 | ps/mV | 0.056 | 0.106 | 0.0010 |
| line bias | VBNL amplifier load | nfet_01v8 1/1 | 1 + 1 | 4.52 mV | +0.00374 / -0.00404 | +0.0168 / -0.0176 | ps/mV | 0.026 | 0.059 | 0.0006 |
| line bias | VBNL amplifier tail | pfet_01v8_lvt 4/4 | 5 | 2.72 mV | -0.00012 | +0.0012 | ps/mV | 0.000 | 0.001 | 0.0000 |
| line bias | VBPL amplifier input pair | nfet_01v8_lvt 4/0.5 | 1 + 1 | 3.86 mV | -0.00298 / +0.00294 | -0.0118 / +0.013 | ps/mV | 0.017 | 0.036 | 0.0004 |
| line bias | VBPL amplifier load | pfet_01v8 2/2 | 1 + 1 | 2.93 mV | +0.0009 / -0.00142 | +0.0058 / -0.0052 | ps/mV | 0.005 | 0.012 | 0.0001 |
| line bias | VBPL amplifier tail | nfet_01v8 1/8 | 10 | 1.44 mV | +0.00012 | +0.0008 | ps/mV | 0.000 | 0.000 | 0.0000 |
| line bias | Half-supply divider | res_high_po 0.35/500 | 2 | 0.156 % | +0.001329 | +0.004982 | ps/mV at the node | 0.001 | 0.003 | 0.0000 |
| mirror | VBN diode, fixed units | nfet_01v8 1/8 | 16 | 1.44 mV | -0.3482 | -1.095 | ps/mV | 0.129 | 0.213 | 0.0016 |
| mirror | VBN diode, switched share | nfet_01v8 1/8 | 10 | 1.44 mV | -2e-05 | -0.6794 | ps/mV | 0.000 | 0.167 | 0.0032 |
| mirror | NMOS copy | nfet_01v8 1/8 | 16 | 1.44 mV | +0.247 | +1.247 | ps/mV | 0.092 | 0.242 | 0.0028 |
| mirror | VBP diode | pfet_01v8_lvt 4/4 | 8 | 2.72 mV | -0.1763 | -0.872 | ps/mV | 0.174 | 0.451 | 0.0053 |
| reference | MN1, fixed units | nfet_01v8 1/0.5 | 13 | 7.15 mV | -0.04696 | -0.1916 | ps/mV | 0.096 | 0.204 | 0.0021 |
| reference | MN1, switched units | nfet_01v8 1/0.5 | 3 | 7.15 mV | -0.01044 | +0.0006 | ps/mV | 0.044 | 0.001 | 0.0009 |
| reference | MN2 | nfet_01v8 40/1 | 1 | 0.54 mV | +0.00074 | +0.0036 | ps/mV | 0.000 | 0.001 | 0.0000 |
| reference | PMOS mirror | pfet_01v8_lvt 16/2 | 2 + 2 + 2 | 1.93 mV | -0.4114 / +0.03068 / +0.4174 | -1.614 / +0.1202 / +1.627 | ps/mV | 0.821 | 1.680 | 0.0164 |
| reference | R (XR1, XR2) | res_high_po 0.35/64 | 1 + 1 | 0.435 % | +0.4056 / +0.000381 | +0.6449 / +0.6467 | ps/% | 0.181 | 0.214 | 0.0065 |
| line | NMOS starving units | nfet_01v8 0.42/0.15 | 126 | 55.45 mV | +0.1654 | +0.8892 | ps/mV | 0.840 | 2.363 | 0.0289 |
| line | PMOS starving units | pfet_01v8 0.84/0.15 | 126 | 16.50 mV | +0.04904 | +0.2904 | ps/mV | 0.074 | 0.230 | 0.0030 |
| line | NMOS switches | nfet_01v8 1.7/0.15 | 14 | 12.74 mV | +0.06862 | +0.1268 | ps/mV | 0.240 | 0.232 | 0.0002 |
| line | PMOS switches | pfet_01v8 3.4/0.15 | 14 | 8.20 mV | +0.06926 | +0.1268 | ps/mV | 0.156 | 0.149 | 0.0001 |
| line | Reset devices | pfet_01v8 0.42/0.15, nfet_01v8 0.42/0.15 | 14 + 14 | 23.33 mV, 55.45 mV | -0.00198 / +0.00062 | -0.0022 / +0.0044 | ps/mV | 0.016 | 0.036 | 0.0005 |
| | RSS | | | | | | | 3.268 | 9.126 | 0.1125 |

The NMOS replica array still takes the largest share of both ranges and of the ratio, but at 3.0 and 8.6 % against 8.6 and 25.6 % for the single unit of section 3. The replica steps of +5 and -5 mV give -0.1527 / -0.1632 ps/mV on RANGE low and -0.8354 / -0.8882 ps/mV on RANGE high for the NMOS array, and -0.0515 / -0.0531 and -0.2956 / -0.3098 for the PMOS array. One sigma of the NMOS array's mean threshold (18.48 mV) gives 94.70 / 171.67 ps for the positive step and 100.59 / 203.72 ps for the negative one, within 1.7 ps of the linear figures.

The line bench's 30 seeds on these cells (run G) are listed below.

| Sample | delay_100_ps | delay_200_ps | Ratio |
|---|---|---|---|
| 10001 | 93.012 | 155.493 | 1.6717 |
| 10002 | 95.518 | 171.282 | 1.7932 |
| 10003 | 90.979 | 154.735 | 1.7008 |
| 10004 | 94.517 | 166.396 | 1.7605 |
| 10005 | 97.984 | 179.389 | 1.8308 |
| 10006 | 98.262 | 183.236 | 1.8648 |
| 10007 | 94.769 | 167.301 | 1.7654 |
| 10008 | 96.388 | 171.052 | 1.7746 |
| 10009 | 97.327 | 179.661 | 1.8459 |
| 10010 | 96.546 | 176.049 | 1.8235 |
| 10011 | 97.014 | 174.438 | 1.7981 |
| 10012 | 94.891 | 171.384 | 1.8061 |
| 10013 | 93.330 | 165.039 | 1.7683 |
| 10014 | 90.382 | 148.073 | 1.6383 |
| 10015 | 95.920 | 173.045 | 1.8040 |
| 10016 | 96.475 | 180.753 | 1.8736 |
| 10017 | 96.178 | 175.136 | 1.8210 |
| 10018 | 101.471 | 197.829 | 1.9496 |
| 10019 | 95.514 | 170.875 | 1.7890 |
| 10020 | 90.460 | 147.478 | 1.6303 |
| 10021 | 95.897 | 171.876 | 1.7923 |
| 10022 | 93.218 | 161.506 | 1.7326 |
| 10023 | 97.209 | 183.046 | 1.8830 |
| 10024 | 93.833 | 163.080 | 1.7380 |
| 10025 | 97.820 | 185.330 | 1.8946 |
| 10026 | 96.100 | 170.560 | 1.7748 |
| 10027 | 92.703 | 156.054 | 1.6834 |
| 10028 | 94.978 | 169.563 | 1.7853 |
| 10029 | 102.034 | 197.610 | 1.9367 |
| 10030 | 94.267 | 166.089 | 1.7619 |

| Figure | 30 seeds (run G) | RSS of the table (run F) |
|---|---|---|
| LSB_100 | mean 95.500 ps, sigma 2.707 ps, 2.83 % | 3.27 % |
| LSB_200 | mean 171.112 ps, sigma 12.155 ps, 7.10 % | 9.13 % |
| Ratio | mean 1.7897, sigma 0.0783 | 0.1125 |

The table now over-predicts the seeds by about 15 % on RANGE low, 29 % on RANGE high and 44 % in the ratio, beyond the standard error of 30 seeds on RANGE high and in the ratio. The seeds also sit below the nominal die: 28 of 30 are faster than the nominal on RANGE high, and their mean LSB_200 is 8.0 % under it (1.8 % on RANGE low), so the mean ratio is 1.790 against 1.911. A linear table of single steps cannot show either effect. One cause that fits both, not checked here, is that the line's own 126 starving units a polarity, drawn at 55 mV, raise the line's mean current at a lower sensitivity than the nominal die's. The linearity bench's 30 seeds on the extraction show the same shift (datasheet, section 7).

| Run | Command | Seeds | Figures |
|---|---|---|---|
| F | `signoff sim corners/offline.toml shares --corner ss_000C_1v70 --schematic --samples 0 --at part=1,2,3 -j 3`, then `python3 -m tdc.shares` with `--seeds` on run G, commit fa90458 | nominal | this section; 23 min 10 s wall beside other runs |
| G | `signoff sim signoff/tdc_line.toml line --corner ss_000C_1v70 --schematic --samples 30 --seed 1 -j 3`, commit fa90458 | 10001 to 10030 | this section; 12 min 24 s wall beside other runs |
| H | a scratch copy of the shares bench with operating points in place of the transients, and single-unit steps at each stack position, commit fa90458 | nominal | this section; 7 min 27 s wall |
