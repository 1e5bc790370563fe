# Runs behind the figures

## 1. First cut

Each line is one `signoff sim signoff/tdc.toml BENCH --corner CORNER --samples 0`
run on the schematic with estimated wire loads, at the commit named, with
the figures that it printed. The README, datasheet and design review quote
from here.

| Commit | Bench | Corner | Figures |
|---|---|---|---|
| 29b2cac | convert | tt_027C_1v80 | code_errors 0 |
| 29b2cac | rate | tt_027C_1v80 | code_errors 0, power_uw 184.77 |
| 29b2cac | supply | tt_027C_1v80 | lsb_100_ps 111.17 / 102.78 / 95.786 at 1.7 / 1.8 / 1.9 V, lsb_100_shift_pct 14.965; lsb_200_ps 176.66 / 162.53 / 150.8, lsb_200_shift_pct 15.908 |
| 6c4a583 | convert | tt_027C_1v80 | code_errors 0 |
| 6c4a583 | rate | tt_027C_1v80 | code_errors 0, power_uw 186.35 |
| 7e83fa0 | linearity | tt_027C_1v80 | lsb_100_ps 102.46, lsb_200_ps 162.13, lsb_ratio 1.5824, dnl_100_lsb 0.0003, dnl_200_lsb 0.0009, good 1; second-bank flip-flop offsets -254.87 ps for each of the 15 (replica clock at the bank's STOP input minus the TAP/MID crossing); 373 s CPU |
| dc41210 + fine walk of 2 ps over 41 periods | linearity | ss_000C_1v70, nominal and samples 1 to 5 | nominal lsb_100_ps 132.74, lsb_200_ps 215.03, lsb_ratio 1.62, dnl 0.0003 / 0.001, offsets -339.82 ps each; samples: lsb_100_ps 106.06 to 220.5, lsb_200_ps 147.77 to 423.24, lsb_ratio 1.39 to 1.92, dnl_100_lsb 0.14 to 0.62, dnl_200_lsb 0.20 to 0.40, good 1 in all five; 2763 s CPU for the six runs, about 460 s a seed |
| b92ceb6 | whole `signoff run signoff/tdc.toml` | all rows | 18509 s user CPU, 43 min 25 s wall on 8 cores; verdict FAIL before the pending list existed |
| b92ceb6 | linearity (in the whole run) | tt_027C_1v80 | lsb_100_ps 102.463, lsb_200_ps 162.133, lsb_ratio 1.5824, dnl 0.0003 / 0.0009 |
| b92ceb6 | linearity (in the whole run) | ss_000C_1v70 | lsb_100_ps 132.738, lsb_200_ps 215.030, lsb_ratio 1.6200, dnl 0.0003 / 0.0010 |
| b92ceb6 | linearity (in the whole run) | ff_070C_1v90 | lsb_100_ps 82.609, lsb_200_ps 128.481, lsb_ratio 1.5553, dnl 0.0009 / 0.0007 |
| b92ceb6 | linearity mismatch (in the whole run) | ss_000C_1v70, 30 seeds | seeds 16, 20, 21, 25 and 29 gave no value (a flip-flop's step outside the 40 ps walk); the other 25 all good, worst DNL 0.7745 (RANGE low) and 0.5583 (RANGE high) |
| b92ceb6 | supply (in the whole run) | tt_027C_1v80 | lsb_100_ps 110.799 / 102.445 / 95.483 at 1.7 / 1.8 / 1.9 V, shift 14.95 %; lsb_200_ps 175.940 / 161.879 / 150.266, shift 15.86 % |
| b92ceb6 | startup (in the whole run) | tt, ss, ff | settle_us low / high: tramp 1u tt 0 / 0.0049, ss 0 / 0, ff 0 / 0.0049; tramp 100u 0 / 0 at every corner |
| b92ceb6 | loop (in the whole run) | tt, ss, ff | gain_peak low / high tt 0.0792 / 0.0783, ss 0.0704 / 0.0699, ff 0.0930 / 0.0930; phase_margin_deg tt 90.72 / 90.40, ss 90.85 / 90.06, ff 91.28 / 91.19 |
| b92ceb6 | convert (in the whole run) | tt, ss, ff | code_errors 0 at each, 20 slots including STOP before START (slot 29), START with no STOP (30, 31) and a 2 ns START (32) |
| b92ceb6 | rate (in the whole run) | tt_027C_1v80 | code_errors 0, power_uw 186.35 |
| 68d1add | reference | tt, ss, ff | I_REF low / high / ratio: tt 10.049 / 4.9203 / 2.0423, ss 9.6437 / 4.7229 / 2.0419, ff 10.449 / 5.0994 / 2.049; at ss headroom (V_DS minus V_DSsat, least over both ranges) MN2 231.56, MP1 578.94, MP2 139.58, MP3 757.79, VBP diode 506.87 mV; iref_shift_pct ss -1.0587 to -0.88268, ff 0.65358 to 0.83055 |
| 68d1add | `signoff sim signoff/tdc.toml linearity --samples 30 -j 8` | tt, ss, ff and 30 seeds at ss | nominal as in the whole run at b92ceb6 (tt 102.46 / 162.13 ps, ratio 1.5824; ss 132.74 / 215.03, 1.62; ff 82.609 / 128.48, 1.5553; DNL at most 0.001); mismatch share good 0.9 (27 of 30), DNL_100 0.1243 to 1.1057, DNL_200 0.1157 to 0.7911, lsb_100_ps 98.755 to 220.5; 22510 s user CPU for the 33 runs, 54 min 42 s wall on 8 cores |

## 2. Second edition

Each line is a `signoff sim` or `signoff run` at the commit named, on the
schematic with estimated wire loads unless it says extracted, with the
figures that it printed. Scratch configurations differ from signoff/tdc.toml
only in the cells they list, as said.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| e594979 | linearity, offset search (StrongARM, first-cut bias) | tt_027C_1v80 | lsb_100_ps 102.65, lsb_200_ps 162.5, ratio 1.5831, dnl 0.0105 / 0.0293; offsets -262.7 ps (low), -267.0 ps (high); 209 s CPU |
| e594979 | linearity, offset search (StrongARM, first-cut bias) | ss_000C_1v70 | lsb_100_ps 132.81, lsb_200_ps 214.61, ratio 1.6159, dnl 0.0097 / 0.0105; offsets -342.4 / -348.4 ps; 185 s CPU |
| 08f76de | supply (first-cut bias) | tt_027C_1v80 | lsb_100_shift_pct 14.948, lsb_200_shift_pct 15.856 |
| 40a7a7a (6 switched units) | supply | tt_027C_1v80 | lsb_100_ps 100.94, lsb_200_ps 220.81 at 1.8 V (ratio 2.19); shifts 8.47 % and 5.15 % |
| 40a7a7a (6 switched units) | reference | tt, ss, ff | line_ratio NMOS / PMOS 2.745 / 2.780, 2.755 / 2.780, 2.743 / 2.788; least line bias headroom 130, 63, 155 mV |
| 40a7a7a (6 switched units) | reference, 20 seeds | ss_000C_1v70 | line current sigma 2.15 / 2.73 % (NMOS replica feed, low / high), 1.99 / 2.42 % (PMOS); mirror and line bias alone 1.23 / 1.84 % and 0.46 / 0.58 %; I_REF 2.11 / 2.51 %; least headroom 55.6 mV |
| 40a7a7a | scratch power deck | tt_027C_1v80 | line bias 94.3 uW, mirror 36.4 uW at 1.8 V, RANGE low |
| 017a0d4 | linearity | tt_027C_1v80 | lsb_100_ps 101.23, lsb_200_ps 204.91, ratio 2.0243, dnl 0.0124 / 0.0201 |
| 017a0d4 | linearity | ss_000C_1v70 | lsb_100_ps 120.21, lsb_200_ps 237.6, ratio 1.9765, dnl 0.0068 / 0.0117 |
| 017a0d4 | linearity | ff_070C_1v90 | lsb_100_ps 90.263, lsb_200_ps 198.02, ratio 2.1938, dnl 0.0115 / 0.0146; offsets -213.3 / -222.7 ps |
| 017a0d4, element switches doubled (scratch cells) | linearity | tt, ss, ff | lsb_100_ps 133.79 / 158.24 / 117.86, lsb_200_ps 292.71 / 340.89 / 282.08, ratio 2.1879 / 2.1543 / 2.3932 |
| 017a0d4 | supply | tt_027C_1v80 | lsb_100_ps 105.69 / 100.94 / 97.139 at 1.7 / 1.8 / 1.9 V, shift 8.468 %; lsb_200_ps 210.65 / 203.9 / 199.25, shift 5.589 % |
| 017a0d4 | loop | ff_070C_1v90 | gain_peak 0.093, phase_margin_deg 91.19 to 91.29, linebias_margin_deg 57.95 |
| 017a0d4 | startup, both ramps | ss_000C_1v70 | settle_us 0 to 1.3192 (VBNL, RANGE high, 1 us ramp) |
| 40a7a7a (6 switched units) | loop, startup | tt, ss | linebias_margin_deg 53.2, 53.3; worst settle 1.00, 1.40 us |
| ee33817 | `signoff run signoff/tdc_line.toml`, extracted line | tt, ss, ff | SIGNOFF PASS; drc, lvs (472 devices, 39 ports), pex 901.4 fF; line.delay_100_ps 99.863 / 118.841 / 88.837, delay_200_ps 198.626 / 232.693 / 190.842 |
| ee33817 | `signoff run signoff/tdc_line.toml --only faults` | | fault line_contact caught by lvs |
| 017a0d4 | `signoff run signoff/tdc_mirror.toml`, extracted mirror | tt, ss, ff | SIGNOFF PASS; lvs 46 devices, 6 ports; pex 138.4 fF; copy_error_pct 0.88 / 2.01 (tt, low / high), 0.31 / 1.20 (ss), 1.36 / 2.71 (ff); VBP copy ratio low over high 2.517 to 2.521 |
| ee33817 | scratch configuration of the startup row alone, `--only faults` | tt, ss, ff | fault startup_open caught: the faulty copy reads settle_us 10 (the whole span) |
| 491cba0 | convert, power-up slot first (RUN from kick) | tt, ss, ff | code_errors 0; slot 0 (STOP 860.2 ps after START) reads 8, 6, 10 as expected; sampling shift low / high -118.6 / -126.6, -161.7 / -167.1, -90.9 / -93.3 ps |
| 491cba0 | make edges (StrongARM) | tt_027C_1v80 | bisected lsb_100_ps 102.009, dnl 0.7998; lsb_200_ps 162.667, dnl 0.3516; edge 14 on RANGE low 75 ps late against the crossing-based edges, and its flip point moved with the conversions before it; 21.5 min wall |
| 0512b09 | `make crossings` (corners/offline.toml, schematic) | ff_070C_1v70_rchigh | lsb_100_ps 118.47, lsb_200_ps 259.84, ratio 2.1933, dnl 0.0133 / 0.0085 |
| 0512b09 | `make crossings` (corners/offline.toml, schematic) | ss_000C_1v70_rclow | lsb_100_ps 101.15, lsb_200_ps 186.61, ratio 1.845, dnl 0.0088 / 0.0133 |
| 0512b09 (scratch configuration, mirror schematic) | linearity | tt, ss, ff | lsb_100_ps 101.21 / 120.34 / 90.188, lsb_200_ps 205.14 / 237.63 / 198.12, ratio 2.0268 / 1.9747 / 2.1967, dnl at tt 0.0071 / 0.0149; offsets at tt -198.3 / -199.3 ps, at ss -257.1 / -259.1 ps |
| 0512b09 (scratch configuration) | linearity, first seeds of a 30-seed run, stopped to free the cores for CI | ss_000C_1v70 | seeds 1, 2, 4, 5: lsb_100_ps 122.4, 106.1, 95.1, 126.1; dnl_100 0.148, 0.093, 0.105, 0.111; dnl_200 0.308, 0.142, 0.108, 0.203; all good |
| d3aeac2 | whole .ci/run on a clean clone, empty HOME, 5 signoff jobs | | make test 139 passed; signoff/tdc.toml: after 38 min the 33 linearity runs were not all done and the other benches had not started, and the run was not finished in the session. Linearity, nominal: lsb_100_ps 101.25 / 120.336 / 90.196 and dnl_100 0.0100 / 0.0085 / 0.0108 at tt / ss / ff. Mismatch at ss_000C_1v70, 19 seeds finished: lsb_100_ps 101.8 to 280.5 (mean 133.0, sigma 54.8), lsb_200_ps 164.4 to 866.8, worst DNL 0.30 / 0.50 LSB, flip-flop offset spread 2 to 4 ps within a seed; seed 12 failed in the post script (fixed at commit 9823481, then good), seed 19 gives no value (two replica flip-flops beyond the search's reach on RANGE high) |
| e80c125 | whole .ci/run on a clean clone, 8 signoff jobs | | stopped: linearity runs of about 2.8 GB each killed for memory (design note on CI memory) |
| 9823481 | convert | tt_027C_1v80, ss_000C_1v70 | code_errors 0 at both, power-up slot included (ff_070C_1v90 not run with the final cells) |
| 9823481 | rate | tt_027C_1v80 | code_errors 0, power_uw 224.43 |

## 3. Drawn line in the converter

From commit 0ba75f3 signoff/tdc.toml lists the line by its layout, so every
bench of the converter simulates the line and the mirror from their
extractions (the line bias and elements inside the flat extracted line),
with the estimated wires between line and bank. Each line below is a
`signoff sim` at the commit named; "extracted" means the line and the
mirror.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| 219fc81 cells, line listed by its layout (work before 0ba75f3) | linearity, extracted | tt_027C_1v80 | lsb_100_ps 122.72, lsb_200_ps 251.31, ratio 2.0478, dnl 0.0207 / 0.0114; offsets -198.0 / -199.7 ps; 258 s CPU (design note on the line's tap wire load) |
| 219fc81 cells | scratch copy of benches/line.sp with 1.5 fF on every tap and mid, signoff/tdc.toml library | tt_027C_1v80 | delay_100_ps 122.13, delay_200_ps 251.22 (99.81 and 198.55 without the capacitors) |
| 0ba75f3 | linearity, extracted | tt, ss, ff | lsb_100_ps 95.379 / 115.34 / 83.864, lsb_200_ps 187.67 / 219.34 / 175.72, lsb_ratio 1.9676 / 1.9017 / 2.0952, dnl tt 0.0248 / 0.0213, ss 0.0137 / 0.0066, ff 0.0239 / 0.0165; offsets at tt -198.0 / -199.7 ps; 415 to 540 s CPU a run |
| 0ba75f3 | `signoff sim` of signoff/tdc_line.toml's line bench (scratch copy with the [spice] init lines that signoff already writes) | tt, ss, ff | extracted line alone with the wire estimate: delay_100_ps 94.92 / 114.66 / 83.564, delay_200_ps 187.58 / 219.13 / 175.09 |
| 6904a3f (line bias centred over the row) | `signoff run signoff/tdc_line.toml` | tt, ss, ff | SIGNOFF PASS: drc, lvs, pex (wiring 1019.6 fF), fault line_contact caught; line.delay_100_ps 94.906 / 114.648 / 83.551, delay_200_ps 187.542 / 219.085 / 175.055 |
| 0ba75f3 | `make crossings`, extracted line, mirror schematic | ff_070C_1v70_rchigh | lsb_100_ps 108.26, lsb_200_ps 231.84, lsb_ratio 2.1415, dnl 0.0217 / 0.0103 |
| 0ba75f3 | `make crossings`, extracted line, mirror schematic | ss_000C_1v70_rclow | lsb_100_ps 101.81, lsb_200_ps 174.53, lsb_ratio 1.7143, dnl 0.0181 / 0.0136 |
| 0ba75f3 | reference (scratch copy of corners/offline.toml with the corners of signoff/tdc.toml added), line bias from its schematic | tt, ss, ff, ss_000C_1v70_rclow, ff_070C_1v70_rchigh | iref_ratio 2.1596 / 2.1581 / 2.1688 / 2.1604 / 2.1731; line_ratio 2.6437 to 2.6876, 2.6611 to 2.684, 2.6518 to 2.6941, 2.6669 to 2.6877, 2.6579 to 2.7004; replica current 30.58 / 29.07 / 32.10 / 39.29 / 23.21 uA on RANGE low; least line bias headroom 128.8 / 61.6 / 89.8 / 20.9 / 34.1 mV |
| 0ba75f3 | convert, extracted | tt_027C_1v80 | code_errors 0, power-up slot included; 707 s CPU |
| 0ba75f3 | `make edges` (offline, extracted line, double-tail flip-flops) | tt_027C_1v80 | no figures: the bench's own check stopped it at batch 8 (RANGE low), STOP placement error spread 834.48 ps against its 0.5 ps bound; not investigated in this run; 19.4 min CPU |
| 0ba75f3 | convert, extracted | ss_000C_1v70, ff_070C_1v90 | code_errors 0 at both, power-up slot included |
| 0ba75f3 | supply, extracted | tt_027C_1v80 | lsb_100_ps 100.24 / 94.883 / 90.82 at 1.7 / 1.8 / 1.9 V, shift 9.925 %; lsb_200_ps 193.87 / 187.31 / 182.77, shift 5.922 % |
| 0ba75f3 | loop (line bias loops from the line's own cells, see benches/loop.sp) | tt, ss, ff | gain_peak 0.0783 to 0.0792, 0.0699 to 0.0704, 0.093 to 0.0931; phase_margin_deg 90.35 to 90.72, 89.99 to 90.85, 91.14 to 91.29; linebias_margin_deg 54.6, 55.12, 60.54 |
| 0ba75f3 | startup, extracted | tt, ss, ff | settle_us with the 1 us ramp at most 1.2466 / 1.688 / 0.87861; 0 with the 100 us ramp |
| 0ba75f3 | rate, extracted | tt_027C_1v80 | code_errors 0, power_uw 262.66 |
| 0ba75f3 | `signoff sim signoff/tdc.toml linearity --corner ss_000C_1v70 --samples 30 -j 5`, extracted | ss_000C_1v70, nominal and 30 seeds | mismatch 1 (30 of 30 good); lsb_100_ps 103.38 to 153.29 (mean 116.53, sigma 12.2), lsb_200_ps 156.92 to 403.70 (mean 219.54, sigma 59.7), lsb_ratio 1.518 to 2.634; dnl_100_lsb 0.047 to 0.173, dnl_200_lsb 0.064 to 0.346; offset spread within a seed 1.3 to 7.2 ps; 400.6 CPU-min for the 31 runs, 88 min wall (five at once beside other runs) |
| f1db12c | whole .ci/run on a clean clone, CI=true, empty HOME, six signoff jobs | all rows | 74 min 2 s wall, 426.8 CPU-min; make test 141 passed; signoff/tdc.toml FAIL on lsb_ratio alone (1.8965 at ss, not then in the pending list; now open there), every other row met or open as listed; signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS |
| f1db12c | linearity in that run, extracted | tt, ss, ff | lsb_100_ps 95.251 / 115.666 / 83.843, lsb_200_ps 187.785 / 219.358 / 175.738, lsb_ratio 1.9715 / 1.8965 / 2.096, dnl tt 0.0161 / 0.0152, ss 0.0124 / 0.0068, ff 0.0244 / 0.0170 |
| f1db12c | mismatch in that run, extracted | ss_000C_1v70, 30 seeds | mismatch 1 (30 of 30 good); lsb_100_ps 100.34 to 202.33 (mean 122.38, sigma 19.7), lsb_200_ps 142.83 to 710.43 (mean 252.49, sigma 107.9), ratio 1.42 to 3.51; dnl_100 0.041 to 0.191, dnl_200 0.048 to 0.522; offset spread within a seed 1.5 to 7.0 ps |
| f1db12c | other rows in that run | tt, ss, ff | supply 9.926 / 5.922 %; startup at most 1.2467 / 1.6886 / 0.8787 us; bias_loop at most 0.0931, bias_margin at least 89.99 deg, linebias_margin 54.6 / 55.12 / 60.54 deg; conversion 0 at each corner; conversion_rate 0, power 262.65 uW; tdc_line line_delay_100 94.906 / 114.648 / 83.551 ps, line_delay_200 187.542 / 219.085 / 175.055 ps |
| 85e70f6 | linearity, extracted (check that the whole run's value repeats) | ss_000C_1v70 | lsb_100_ps 115.67, lsb_200_ps 219.36, lsb_ratio 1.8965 (as in the whole run), dnl 0.0124 / 0.0068; 7 min 33 s wall alone |

## 4. Linearity in two decks, KLU

From commit a683e2b the linearity bench is a command bench
(benches/linearity.py) that runs the converter's line
(benches/linearity_line.sp, 5 ps step ceiling) and the offset replica
(benches/linearity_replica.sp) as two decks; the converter's transient
benches use KLU (design note on the linearity bench in one deck). Profiles
were taken on copies of signoff's run folders of the whole run at f1db12c,
with ngspice's `rusage all`; "alone" means no other simulation ran.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| f1db12c run folder, one deck | linearity, profile: Sparse 1.3 (as run) / trtol 7 / trtol 7 and bypass / KLU / KLU and bypass | tt_027C_1v80 | 362 / 255 / 225 / 256 / 211 s wall alone; lsb_100_ps 95.251 / 98.789 / 98.783 / 95.342 / 95.388; 20,339 equations, 2.9 GB |
| f1db12c run folder, one deck | linearity, KLU and bypass, and bypass alone | ss_000C_1v70 seed 24 | operating point in the reference's zero-current state (VBN 0.164 V); KLU without bypass and with the reference hints: working point (VBN 0.789 V) |
| f1db12c run folder, the converter alone | line crossings with a 2 / 5 / 10 ps step ceiling | tt_027C_1v80 | LSB_100 94.896 / 94.931 / 95.059 ps, LSB_200 187.744 / 187.833 / 187.836 ps; 46 / 25 / 17 s wall for both ranges, 1.05 GB |
| f1db12c run folder, the replica alone | offset search, KLU | tt_027C_1v80 | offsets -196.53 / -198.90 ps (-196.86 / -199.58 in the one deck); 116 s wall, 1.89 GB |
| a683e2b | linearity, extracted | tt, ss, ff | lsb_100_ps 94.932 / 114.64 / 83.542, lsb_200_ps 187.84 / 219.1 / 175.04, lsb_ratio 1.9786 / 1.9111 / 2.0953, dnl tt 0.0007 / 0.0011; 3 min wall at tt (37 s line, 2 min 19 s replica) |
| a683e2b | linearity, extracted, samples 1 and 2 | ss_000C_1v70 | lsb_100_ps 126.32 to 133.53, lsb_200_ps 264.9 to 302.69, dnl_100 0.071 to 0.098, dnl_200 0.149 to 0.212, both good; 4.7 and 4.8 min wall beside three other runs |
| a683e2b | supply, extracted (5 ps step ceiling) | tt_027C_1v80 | lsb_100_ps 100.26 / 94.932 / 90.837, shift 9.928 %; lsb_200_ps 194.14 / 187.83 / 183, shift 5.931 %; 152 s wall |
| a683e2b | convert, extracted | ss_000C_1v70, ff_070C_1v90 | code_errors 0 at both; about 6.5 min wall each, three at once |
| a683e2b | rate, extracted | tt_027C_1v80 | code_errors 0, power_uw 262.65 |
| a683e2b | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs | all rows | 29 min 42 s wall; spec 1692 s; FAIL on mismatch: seeds 12, 16 and 18 gave no value, their line on RANGE high still running at the deck's 6 ns end; every other row met or open as listed; signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; offsets over the 33 runs -274 to -160 ps |
| a683e2b run folders, line deck of commit ea70bc2 | line crossings of seeds 12, 16, 18 | ss_000C_1v70 | last crossing on RANGE high at 7.85, 6.74 and 11.68 ns; the run ends 0.2 ns after it |
| ea70bc2 | linearity, extracted (nine-period search) | tt_027C_1v80 | lsb_100_ps 94.933, lsb_200_ps 187.84, lsb_ratio 1.9786, dnl 0.0007 / 0.0011; 2.5 min wall beside three other runs |
| ea70bc2 | convert, rate, extracted (5 ns ceiling between conversions) | tt_027C_1v80 | code_errors 0 at both; power_uw 262.66; 305 and 266 s wall, four at once |
| ea70bc2 | loop (line bias wiring 168 and 205 fF) | ss_000C_1v70 | gain_peak 0.0699 to 0.0704, phase_margin_deg 89.99 to 90.85, linebias_margin_deg 55.17 |
| ea70bc2 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs | all rows | 28 min 0 s wall, exit 0; make test 170 passed; signoff/tdc.toml SIGNOFF OPEN (spec 1579 s, faults 35 s: startup_open caught), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; linearity 174 s wall at tt, 256 to 357 s (median 290 s) a mismatch seed, eight at once |
| ea70bc2 | linearity in that run, extracted | tt, ss, ff | lsb_100_ps 94.933 / 114.645 / 83.542, lsb_200_ps 187.837 / 219.099 / 175.043, lsb_ratio 1.9786 / 1.9111 / 2.0953, dnl tt 0.0007 / 0.0011, ss 0.0007 / 0.0010, ff 0.0007 / 0.0011 |
| ea70bc2 | mismatch in that run, extracted | ss_000C_1v70, 30 seeds | mismatch 1 (30 of 30 good); lsb_100_ps 99.56 to 203.09 (mean 122.0, sigma 20.4), lsb_200_ps 142.47 to 709.96 (mean 252.6, sigma 109.8), ratio 1.43 to 3.50; dnl_100 0.037 to 0.191, dnl_200 0.086 to 0.524; offset spread within a seed 1.55 to 7.56 ps |
| ea70bc2 | other rows in that run | tt, ss, ff | supply 9.928 / 5.931 %; startup at most 1.2467 / 1.6886 / 0.8787 us; bias_loop at most 0.0931, bias_margin at least 89.99 deg, linebias_margin 54.66 / 55.17 / 60.68 deg; conversion 0 at each corner; conversion_rate 0, power 262.66 uW; tdc_line line_delay_100 94.906 / 114.648 / 83.551 ps, line_delay_200 187.542 / 219.085 / 175.055 ps |
| ea70bc2 | `make crossings` (corners/offline.toml: extracted line, mirror schematic) | ff_070C_1v70_rchigh | lsb_100_ps 108.23, lsb_200_ps 231.29, lsb_ratio 2.137, dnl 0.0007 / 0.0011 |
| ea70bc2 | `make crossings` | ss_000C_1v70_rclow | lsb_100_ps 101.11, lsb_200_ps 174.63, lsb_ratio 1.7271, dnl 0.0013 / 0.0009 |
| ea70bc2 | `signoff sim signoff/tdc.toml linearity --corner ss_000C_1v70 --samples 2` under /usr/bin/time, three runs at once beside `make edges` | ss_000C_1v70, nominal and seeds 1, 2 | 690 s user CPU for the three: 164 s wall nominal (line 23 s, replica 73 / 68 s on RANGE low / high), 269 and 263 s a seed (line 26 s, replica 113 / 130 s); 1.89 GB at most. Under mismatch the fifteen replica channels launch at their own times, so the search steps through fifteen edges where the nominal replica has one |
| ea70bc2 run folders of that CI run | replica deck alone with trtol 1 / 2 / 3 | tt_027C_1v80; ss_000C_1v70 seed 1 | 132 / 115 / 106 s; 231 / 213 / 212 s wall, six at once: looser truncation control gains little under mismatch and was not taken |
| 840364f | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, with `make edges` at nice 19 beside it | all rows | 41 min 42 s wall (2502 s), exit 0; make test 181 passed; signoff/tdc.toml SIGNOFF OPEN (spec 2372 s, faults 44 s: startup_open caught), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; every row's figures as at ea70bc2 (mismatch 30 of 30 good, lsb_100_ps 99.561 to 203.091 and lsb_200_ps 142.470 to 709.962 over the seeds); linearity 261 s wall at tt_027C_1v80 and 401 to 529 s (median 458 s) a mismatch seed, about 1.5 times the times at ea70bc2 with the same benches; a tt linearity run beside four other simulations earlier in the session took 205 s against 150 s at ea70bc2 beside three |
| 870715b | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing else running | all rows | 38 min 1 s wall (2281 s), exit 0; make test 181 passed; signoff/tdc.toml SIGNOFF OPEN (spec 2161 s, faults 42 s: startup_open caught), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; every row's figures as at ea70bc2 and 840364f; linearity 253 s wall at tt_027C_1v80 and 371 to 499 s (median 429 s) a mismatch seed |

## 5. Bisected code edges (finding R3)

`make edges` runs benches/edges.sp from corners/offline.toml at
tt_027C_1v80, outside CI: the whole converter with the extracted line, one
conversion every 100 ns, Q1 to Q15 read without the encoder. The
crossing-based edges are those that the linearity bench prints (flip-flop
offsets from the replica added to the tap crossings), less the 225 ps from
time zero to START at 50 %; the bisected edges are STOP after START at
50 %. Scratch decks are copies of the edges bench's run folder with STOP
fixed (design note on the edges bench's time steps).

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| ea70bc2 | `make edges` (trtol 7, 19 batches) | tt_027C_1v80 | finished, 16 min wall; placement spread 0.163 / 0.112 ps, widest bracket 0.78 ps; bisected LSB_100 90.12 ps (DNL 0.445) and LSB_200 159.21 ps (DNL 0.671); against the crossing-based edges up to -70.2 ps (edge 15, RANGE low) and -390.1 ps (edge 15, RANGE high); four RANGE low edges at scan points |
| cda86cc | `signoff sim signoff/tdc.toml linearity --samples 0`, extracted | tt_027C_1v80 | crossing-based code edges RANGE low 372.20, 467.12 ... 1701.25 ps, RANGE high 526.61, 714.38 ... 3156.33 ps from time zero; lsb_100_ps 94.933, lsb_200_ps 187.84 (as at ea70bc2) |
| cda86cc | scratch decks, STOP fixed, trtol 7 / trtol 1 / 5 ps step ceiling | tt_027C_1v80, RANGE low | largest slot-to-slot move of a tap crossing 37 / 2.9 / 0.0 ps; 107 s / 142 s / 99 min wall |
| cda86cc | scratch decks, STOP fixed, trtol 1 / trtol 1 and reltol 3e-4 / trtol 0.3 | tt_027C_1v80, RANGE high | 9.7 / 1.2 / 2.1 ps; 212 / 286 / 271 s wall |
| cda86cc and the bench of 840364f without reltol | `make edges` (trtol 1, 23 batches with confirmation) | tt_027C_1v80 | stopped by the bench at batch 21: Q6 and Q13 on RANGE high set with STOP 3 ps before their bisected edges; RANGE low confirmed. Edges read from the STOPs of the first confirming batches (LSB_100 94.64 ps, DNL 0.032; LSB_200 187.44 ps, DNL 0.038): against the crossing-based edges -4.60 to 1.85 ps on RANGE low, -8.42 to 0.30 ps on RANGE high; 65 min wall |
| 840364f | `make edges` (trtol 1 and reltol 3e-4, 23 batches with confirmation; extracted line, mirror schematic) | tt_027C_1v80 | finished, confirm_misses 0 (every edge held 3 ps either side on both ranges); placement spread 0.047 / 0.054 ps, widest bracket 0.78 ps; bisected lsb_100_ps 95.313, dnl_100_lsb 0.0082, lsb_200_ps 188.504, dnl_200_lsb 0.0053; edges RANGE low 145.89, 241.21 ... 1480.27 ps, RANGE high 300.58, 488.08 ... 2939.64 ps; against the crossing-based edges -1.31 to +4.02 ps on RANGE low and -1.30 to +8.31 ps on RANGE high, largest at edge 15 of each range, growing along the line (0.4 % on the LSB; the crossing-based edges come from the extracted mirror, this run from its schematic); 118.6 min wall, the first 42 min at nice 19 beside the whole .ci/run |

## 6. Model, encoder logic and flow

From commit 47f0efd the model bench (benches/model.py), the encoder's logic
and reset benches (benches/logic.py) and its OpenROAD flow (flow/run.py)
run in signoff/tdc.toml. The model bench simulates the converter's line
and the offset replica from their decks, writes the model's timing file,
runs the model (model/tdc_model.sv) in Icarus, and bisects edges 1 and 15
of the whole converter at Q1 and Q15 in one ngspice session, with the line
and the mirror extracted and the other blocks from their schematics.
"Bracket" is the transistors' LSB that the final brackets allow.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| 47f0efd decks, brackets of 1.5 model LSB halved six times (work before the guides) | model | tt_027C_1v80 | model_lsb 94.933 / 187.837 ps, transistor 95.568 / 189.095 ps, error 0.665 / 0.665 %; block runs 125 s, bisection 443 s wall (32 conversions of about 14 s) |
| 47f0efd decks with tests/faults/ff15_wrong_tap.patch applied to a copy | model | tt_027C_1v80 | model 95.099 / 188.15 ps, transistor 88.731 / 176.18 ps, error 7.177 / 6.794 %: the fault is caught |
| scratch copy of the first model deck with 40 ns slots | model deck alone | tt_027C_1v80 | 447 s wall against 443 s with 100 ns slots: the idle stretches take steps of about 20 ns and cost little, so the slots stay 100 ns |
| 827cec9 decks with the fault applied to a copy | model | ff_070C_1v90 | model 83.671 / 175.34 ps, transistor 77.856 / 163.69 ps, error 7.469 / 7.117 %: caught |
| 92c3773 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, with the three runs of `make recovery` beside it for 10 minutes | all rows | 52 min 38 s wall, 13954 s user CPU, exit 1; make test 277 passed; signoff/tdc.toml SIGNOFF FAIL only because the pending rows model_100 and model_200 had nothing failing under them (removed at commit 563850a), spec 1868 s, faults 1226 s (startup_open, ff15_wrong_tap and bubble_removed caught); signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS |
| 92c3773 | fault ff15_wrong_tap in that run | tt, ss, ff | lsb_100_error_pct 7.335 / 7.202 / 7.469, lsb_200_error_pct 6.984 / 7.688 / 7.117: caught at every corner; each corner 11 to 12 min (nine batches a range, edge 15 outside the guides), signoff running two corners at once and then the third |
| 92c3773 | model in that run | tt, ss, ff | model_lsb_100 94.933 / 114.645 / 83.542 ps against transistor 95.373 / 115.178 / 83.542 ps, error 0.462 / 0.462 / 0.000 %; model_lsb_200 187.837 / 219.099 / 175.043 ps against 188.709 / 219.098 / 175.043 ps, error 0.462 / 0.000 / 0.000 %; from the brackets the transistors' LSB lies within 94.932 to 95.814, 114.645 to 115.710 and 83.154 to 83.930 ps (RANGE low) and 187.837 to 189.581, 218.081 to 220.116 and 174.230 to 175.855 ps (RANGE high), so the error is at most 0.93 %; six batches of two conversions a range at each corner; CPU 471 / 531 / 463 s (7.9 / 8.9 / 7.7 core-minutes against the 8 of the budget) |
| 92c3773 | model in that run, STOP to Q15 | tt, ss, ff | 307.6 / 400.3 / 250.7 ps at STOP 1.5 LSB past edge 15 (RANGE low), at most 350.5 / 493.4 / 279.3 ps at the probes a few ps from the edge; the flow's constraints take 0.5 ns |
| 92c3773 run folder, scratch copy of the model deck with reltol 1e-3 and trtol 7 from STOP + 3 ns to the next START | model deck alone | tt_027C_1v80 | the same brackets, 337 s CPU against 348 s in the whole run: the cost lies in the conversions themselves, not taken |
| 92c3773 | logic, reset and flow in that run | one run each | logic.failures 0 (2151 checks), reset.unknown_outputs 0, flow setup_slack_ns 0.7305, hold_slack_ns 5.539, route_violations 0 |
| ecddb71 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, with up to seven ngspice runs of three line bias studies beside it (schematic line bench, loop, start-up, supply) | all rows | 2 h 12 min 20 s wall, exit 1; make test 309 passed; signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; signoff/tdc.toml SIGNOFF FAIL with no row of the design failing: the kernel's out-of-memory killer stopped five mismatch seeds' offset replicas (about 1.85 GB each), and the model bench at tt_027C_1v80 and one other corner passed signoff's 30-minute time-out on the overloaded cores, so mismatch, model_100 and model_200 gave no value and the fault ff15_wrong_tap had nothing to catch; spec 5475 s, faults 2309 s; every other row met as at 92c3773. The whole run is to be made again with nothing beside it |
| 397e8dc | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs; one layout check process (09:25 to 09:30 UTC) and, from 09:51 UTC, six niced runs of the drawn line bias study beside it | all rows | 1 h 16 min 32 s wall, 22775 s user CPU, exit 0; make test 333 passed; signoff/tdc.toml SIGNOFF PASS (spec 22 of 22 in 3110 s, faults 3 of 3 in 1389 s: startup_open, ff15_wrong_tap at 7.202 to 7.469 % and bubble_removed caught), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; model error 0.462 / 0.462 / 0.000 % (RANGE low) and 0.462 / 0.000 / 0.000 % (RANGE high), mismatch 1 (30 of 30), logic 0, reset 0, flow 0.7305 / 5.539 ns and 0 violations, every other figure as at 92c3773. The user CPU is 1.6 times that of the run at 92c3773 for the same benches |
| 92c3773 | other rows in that run | tt, ss, ff | every figure of the linearity, supply, startup, loop, convert and rate benches as at ea70bc2 (section 4), the mismatch seeds included |
| 47f0efd (scratch configuration, flow bench alone) | `signoff sim` flow, stop_to_q 0.8 ns | | setup_slack_ns 0.5673, hold_slack_ns 5.5397, route_violations 0; 60 s wall, 1.27 core-minutes; 138 cells at 79 % utilisation (design note on the ones count at the slow corner) |
| 47f0efd (scratch configuration) | logic bench on a copy with tests/faults/bubble_removed.patch | | failures 156 of 2151 checks, all on the two bubbled lines: caught |

Conversions at shrinking gaps after STOP falls (`make recovery`, offline,
extracted line, mirror and other blocks schematic), at the decks of commit
0d18a04. Each figure is the shortest gap after STOP's falling edge from
which every conversion read the code of a conversion after a long rest.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| 0d18a04 | recovery | tt_027C_1v80 | recovery_low_ns 6, recovery_high_ns 4 |
| 0d18a04 | recovery | ss_000C_1v70 | recovery_low_ns 10, recovery_high_ns 6; on RANGE low a 6 ns gap read code 9, 4 ns 13, 3 and 2 ns 15 for the reference 7 |
| 0d18a04 | recovery | ff_070C_1v90 | recovery_low_ns 3, recovery_high_ns 2 |

Supply power by block (`make power`, offline, extracted line, mirror and
other blocks schematic), STOP 0.86 ns after every START, twenty conversions
at 10 MS/s on RANGE low.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| 0d18a04 decks | power | tt_027C_1v80 | power_reference_uw 54.04, power_mirror_uw 18.26, power_line_uw 142.36, power_arm_uw 2.57, power_bank_uw 43.24, power_total_uw 260.47 (rate bench 262.66); codes 7 or 8 over the twenty slots; 2 min 24 s wall |

## 7. Shares of the LSB spread between dies

The shares bench (benches/shares.sp, offline) and the line bench's seeds,
all on the schematic at ss_000C_1v70. The design note on the line spread
shares holds the table and each seed's figures.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| 98e0753 | `signoff sim corners/offline.toml shares --corner ss_000C_1v70 --schematic --samples 0 --at part=N`, N = 1, 2, 3 one run each | ss_000C_1v70, nominal | nominal 95.953 / 180.459 ps (equal to the line bench); NMOS replica -0.149 / -0.832 ps/mV (+5 mV: -0.1445 / -0.807, -5 mV: -0.154 / -0.857), PMOS replica -0.0473 / -0.264 ps/mV; NMOS replica at +55.4 / -55.4 mV 90.08 / 108.03 ps (RANGE low), 147.60 / 245.89 ps (RANGE high); 61, 68 and 43 min wall beside other runs |
| 1313acf | `python3 -m tdc.shares` on those three runs, `--seeds` on the run below | ss_000C_1v70 | RSS of the shares 8.77 % / 25.88 % of the LSB, ratio 0.322; NMOS replica 8.62 / 25.56 %, ratio 0.318; reference PMOS mirror 0.96 / 1.98 %; line NMOS starving units 0.81 / 2.35 %; PMOS replica 0.81 / 2.41 % |
| a7597fe | `signoff sim signoff/tdc_line.toml line --corner ss_000C_1v70 --schematic --samples 30 --seed 1 -j 1` | ss_000C_1v70, samples 10001 to 10030 | delay_100_ps 86.98 to 126.64 (mean 97.763, sigma 9.271, 9.48 %), delay_200_ps 134.94 to 322.81 (mean 185.289, sigma 45.031, 24.30 %), ratio 1.533 to 2.549 (sigma 0.258); 6 seeds outside 140 to 260 ps, 25 outside 1.9 to 2.1; first ten seeds 11.05 / 26.72 %; 104 min wall |
| a7597fe | the same with `--samples 3 --seed 1 -j 2` | ss_000C_1v70, samples 10001 to 10003 | decks and figures equal to samples 10001 to 10003 of the 30-seed run |
| a7597fe decks | scratch: each seed's draws from its deck, LSB predicted from the shares | ss_000C_1v70, samples 10001 to 10030 | correlation 0.971 / 0.980 with the seeds, 2.23 / 9.89 ps of sigma unexplained; NMOS replica draws spread 59.9 mV |

## 8. Line bias variants

Variants of the line bias for the spread between dies, each from its own
commit (joined to the history by merges that keep the product's files).
The design note on the line bias variants holds every figure and seed.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| a7597fe, 01305d5, cfa9bc9, cff694b, f46e41b, c31ac3a, 534b03f | line (`--schematic`, ten seeds `--samples 10 --seed 1` at ss), loop, startup, supply, reference | tt, ss, ff; ss for the seeds | spread low / high: long k = 2 3.42 / 6.64 %, long k = 4 3.15 / 6.32 %, array k = 2 6.37 / 15.86 %, array k = 3 3.46 / 9.45 %, centred array k = 3 2.40 / 5.73 %, centred array k = 4 2.54 / 5.87 %; long replicas 118.81 / 285.5 ps (k = 2) at ss and 59.239 / 97.541 ps at ff on the schematic |
| 69d46c1 | `signoff run signoff/tdc_line.toml --only drc,lvs` and the same for signoff/tdc_mirror.toml | | DRC and LVS pass on both (SIGNOFF PARTIAL for --only) |
| 69d46c1 | line, extracted line | tt, ss, ff | delay_100_ps 94.948 / 116.294 / 80.505, delay_200_ps 187.367 / 225.822 / 158.789 |
| 69d46c1 | linearity, extracted line and mirror, other blocks schematic | tt, ss, ff | lsb_100_ps 94.949 / 116.291 / 80.507, lsb_200_ps 187.371 / 225.834 / 158.784, lsb_ratio 1.9734 / 1.942 / 1.9723, dnl at most 0.0009 LSB |

## 9. Arrays in the product, equal R and the fine share

The centred k = 3 line bias and the 26-unit mirror of section 8 in the
product (commit fcda6bb), then four fine units of five units in series on
the mirror's range share (commit 1a62e6c). "Extracted" means the drawn line
and mirror from their extractions and the other blocks from their
schematics, with the estimated tap wires.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| fcda6bb | `signoff sim signoff/tdc_line.toml line --samples 0`, extracted line | tt_027C_1v80 | delay_100_ps 94.948, delay_200_ps 187.367 (equal to section 8) |
| 61813b5 | `signoff sim signoff/tdc_mirror.toml mirror`, extracted mirror | ss_000C_1v70 | copy_error_pct 0.31449 to 1.6942 over the two ranges, range_ratio 3.2562 |
| 1a62e6c | `signoff run signoff/tdc_mirror.toml` | tt, ss, ff | SIGNOFF PASS, DRC and LVS pass; mirror_copy RANGE low 0.876 / 0.314 / 1.360 %, RANGE high 2.653 / 1.747 / 3.433 % (limit 3.5 %); with the ideal gain counting each fine unit as 0.2 of a unit RANGE high read 3.627 % at ff, so the bench counts 10.75 (section 4 of the design note on the mirror bench's count); area 1840.4 um2 |
| 1a62e6c | scratch operating point of one fine unit against one switched unit, schematic (not committed) | tt, ss, ff | 0.1869 / 0.1880 / 0.1859 of a unit on RANGE high |
| 1a62e6c | `signoff sim corners/offline.toml reference --samples 0`, schematic | tt_027C_1v80 | I_REF 10.056 / 4.948 uA, ratio 2.0325; line current (NMOS / PMOS replica feed) 25.480 / 22.709 uA on RANGE low, 7.689 / 6.746 uA on RANGE high, line_ratio 3.3140 / 3.3663 (3.2248 / 3.2742 without the fine units); line bias headroom 119.8 / 236.1 mV |
| 1a62e6c | `signoff sim signoff/tdc.toml linearity --samples 0`, extracted | tt, ss, ff | lsb_100_ps 94.949 / 116.291 / 80.430, lsb_200_ps 190.865 / 230.115 / 161.783, lsb_ratio 2.0102 / 1.9788 / 2.0115, DNL at most 0.0118 LSB; 149 / 156 / 142 s wall |
| be4967a + 1a62e6c | `signoff sim signoff/tdc_line.toml line --samples 0`, extracted line | tt, ss, ff | delay_100_ps 94.948 / 116.294 / 80.505, delay_200_ps 190.863 / 230.105 / 161.785; copy current ratio 3.3392 / 3.3478 / 3.3426, starved share of the RANGE low element delay 0.4318 / 0.4168 / 0.4310 |
| bdd4be0 | `signoff sim signoff/tdc.toml linearity --corner ss_000C_1v70 --samples 30 -j 4`, extracted, with the windows row | ss_000C_1v70, nominal and 30 seeds | windows 1 (30 of 30), mismatch 1 (30 of 30); lsb_100_ps 108.708 to 120.488 (mean 115.196, sigma 3.378, 2.93 %), lsb_200_ps 186.187 to 239.397 (mean 215.658, sigma 15.146, 7.02 %), lsb_ratio 1.713 to 2.016 (mean 1.870, sigma 0.080); worst DNL 0.045 to 0.149 / 0.065 to 0.370 LSB; 34 min 50 s wall beside the shares runs and `make crossings` |
| bdd4be0 | `make crossings`, extracted | ff_070C_1v70_rchigh, ss_000C_1v70_rclow | lsb_100_ps 101.81 / 104.15, lsb_200_ps 211.44 / 188.72, lsb_ratio 2.0768 / 1.812 (outside 1.9 to 2.1 at ss_000C_1v70_rclow), DNL at most 0.0042 LSB, windows 1 / 1 |
| bdd4be0 | `signoff sim signoff/tdc.toml model --corner tt_027C_1v80 --samples 0`, extracted line and mirror | tt_027C_1v80 | model 94.949 / 190.87 ps, transistors 95.389 / 191.75 ps, error 0.462 / 0.462 %; block runs 142 s, bisection 350 s wall |
| fa90458 | `make shares` (shares bench in three parts, then the line bench's 30 seeds), schematic, mirror without the fine units | ss_000C_1v70 | nominal 97.279 / 185.901 ps, ratio 1.9110; RSS of the table 3.27 / 9.13 %, ratio 0.1125, NMOS replica array 3.00 / 8.57 %; 30 seeds 2.83 / 7.10 %, ratio sigma 0.0783, mean ratio 1.790; 23 and 12 min wall beside other runs (design note on the line spread shares, section 9) |
| 6fd855c | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it | all rows | 43 min 38 s wall, 13069 s user CPU, exit 0; make test 396 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1650 s, faults 3 of 3 in 902 s), signoff/tdc_line.toml SIGNOFF PASS (line_contact caught by LVS), signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty. Figures: lsb_100_ps 94.949 / 116.291 / 80.43, lsb_200_ps 190.865 / 230.115 / 161.783, lsb_ratio 2.0102 / 1.9788 / 2.0115 at tt / ss / ff; dnl 0.0005 / 0.0009 LSB; mismatch 1 and windows 1 (30 of 30), the 30 seeds equal to the 30-seed run above, flip-flop offset sigma within a seed 1.30 to 4.17 ps; supply 10.970 / 8.871 %; startup at most 1.5679 / 1.9880 / 1.1797 us; bias_loop at most 0.0792 / 0.0704 / 0.0930, bias_margin at least 90.40 / 90.06 / 91.19 deg; linebias_margin 58.97 / 61.17 / 55.06 deg; conversion 0 at each corner; rate 0 wrong codes, power 244.34 uW; model error 0.462 / 0.462 / 0.462 % (RANGE low) and 0.462 / 0 / 0.462 % (RANGE high), brackets 94.949 to 95.830 ps at tt RANGE low; logic 0, reset 0, flow 0.7305 / 5.539 ns and 0 violations; stretch rows lsb_100_tight and lsb_200_tight missed at ss and ff; line alone delay_100_ps 94.948 / 116.294 / 80.505, delay_200_ps 190.863 / 230.105 / 161.785, starved share 0.4318 / 0.4168 / 0.4310; mirror_copy 0.876 / 2.653, 0.314 / 1.747, 1.360 / 3.433 % (RANGE low / high at tt, ss, ff) |
| 6fd855c | `signoff sim corners/offline.toml reference --samples 0`, schematic reference and mirror | ss_000C_1v70 | I_REF 9.6569 / 4.7543 uA, ratio 2.0312; line current (NMOS / PMOS replica feed) 24.23 / 21.767 uA on RANGE low, 7.2756 / 6.471 uA on RANGE high, line_ratio 3.3304 to 3.3638; headroom (least over both ranges) MN2 231.5, MP1 578.94, MP2 139.51, MP3 774.74, VBP diode 575.51, copy 718.65, line bias 53.392 mV; iref_shift_pct -1.0496 to -0.87097, line_shift_pct -1.6422 to -0.9989 |
| 6fd855c | `make power`, extracted line, other blocks schematic | tt_027C_1v80 | power_reference_uw 54.04, power_mirror_uw 18.26, power_line_uw 124.05, power_arm_uw 2.57, power_bank_uw 42.90, power_total_uw 241.83 (rate bench in the whole run 244.34); flip-flops set 7 or 8 over the twenty slots |
| 6fd855c | `make recovery` (the three corners as three runs at once), extracted line, other blocks schematic | tt, ss, ff | recovery_low_ns / recovery_high_ns 6 / 4, 10 / 6, 3 / 2 (equal to commit 0d18a04); at ss a 6 ns gap on RANGE low read code 9, 4 ns 13, 3 and 2 ns 15 for the reference 7 |
| 35ecf71 | scratch copy of benches/startup.sp that also writes VBNL, VBPL, VBN, VBP and the replica drains and tails of the RANGE high line bias (not committed), `signoff sim` on a scratch configuration, schematic line | ss_000C_1v70, 1 us ramp | worst settle 1.828 us (VBPL, RANGE high); after the ramp's end: I_REF 4.649 uA at 0, 4.756 uA at 0.2 us; VBP 1.357 V at 0.2 us, 1.05 V at 0.4 us; NMOS replica drain 0.065 V at 0.2 us, 1.662 V at 0.6 us; VBNL 0.129 V at 0.6 us, 0.988 V at 1.8 us, final 0.974 V (design review, R23) |
| 7a2d1bb + scratch cells | tails of both line bias amplifiers at a full copy (XMPT 8 units, XMNT 16 units, not committed): the scratch start-up run above, `signoff sim signoff/tdc.toml loop --schematic`, `signoff sim corners/offline.toml reference` | ss for start-up and reference; tt, ss, ff for the loop | worst settle 1.428 us (1.828 us with today's tails); linebias_margin 57.93 / 60.50 / 57.33 deg; line bias headroom -0.969 mV on RANGE low (XMNIa; XMNT1 34.9 mV), 143.8 mV on RANGE high; not taken (design review, R23) |
| 070e998 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it (the same cells and benches as 6fd855c, documents changed) | all rows | 40 min 35 s wall, 11581 s user CPU, exit 0; make test 396 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1449 s, faults 3 of 3 in 927 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty; every nominal figure equal to the run at 6fd855c. Over the 30-minute aim |
| 24ec0d5 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it (in_windows checks both LSBs first, the plots and the shares bench tidied) | all rows | 42 min 59 s wall, 12285 s user CPU, exit 0; make test 396 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1542 s, faults 3 of 3 in 981 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty; every nominal figure equal to the run at 6fd855c. Over the 30-minute aim |

## 10. Whole run under 30 minutes

The runs behind the design note on the whole run over its 30 minutes. The
scratch runs are decks of a run folder of the whole run at commit 24ec0d5
run again by hand with ngspice (extracted line and mirror, other blocks
from their schematics), several at once on the 8 cores, and are not
committed. "Extracted" means as in section 9.

| Commit | Command or bench | Corner | Figures |
|---|---|---|---|
| 24ec0d5 | whole .ci/run of section 9, file times of its run folders | all rows | spec check 1542 s: the 33 linearity runs 0 to 1050 s (a seed 223 to 291 s), then supply, start-up, loop (192 / 184 / 54 s), convert (246 to 257 s), rate (210 s) and model (383 to 431 s a corner, block runs 126 to 148 s, bisection 258 to 283 s); faults 981 s, of which ff15_wrong_tap ran its model bench at tt and ss at once and then at ff (440 to 604 s a corner, nine batches a range) |
| 24ec0d5 | replica deck of seed 1 (benches/linearity_replica.sp), with a date stamp at each period | ss_000C_1v70, seed 1 | 224 s; RANGE low: Newton's, gmin and source stepping failed, transient operating point, 45 s to the end of the first period, then about 10 s a period; RANGE high: 7 s to the end of the first period |
| 24ec0d5 | operating point of the replica alone, hints of the line bias gates at 1.0 V and 1.1 V below the supply | tt, ss, ff, ss seed 1 | converged at once on both ranges at each (10 to 13 s a run for both ranges); VBNL 1.032 / 1.128 / 0.950 V and VBPL 0.666 / 0.454 / 0.907 V on RANGE low, 0.881 / 0.974 / 0.801 V and 0.879 / 0.663 / 1.134 V on RANGE high at tt / ss / ff; seed 1 within 30 uV of its transient operating point |
| 24ec0d5 | replica deck of seed 1, new hints | ss_000C_1v70, seed 1 | 196 s (four runs at once); offsets within 1.1 ps of the run with the old hints |
| 24ec0d5 | replica deck of seed 1, new hints, trtol 3 and trtol 7 in place of 1 | ss_000C_1v70, seed 1 | trtol 3: 188 s, offsets 0.9 to 4.2 ps below; trtol 7: 178 s, no single 0 to 1 step for a flip-flop on each range; not taken |
| 24ec0d5 | ngspice `rusage`, four periods of the replica on RANGE low, with and without `bypass=1` | tt_027C_1v80 | 828 time points (701 accepted), 2882 iterations, 22.1 s of analysis of which 16.2 s loading the devices; with bypass 21.1 s; not taken |
| 24ec0d5 | replica deck with the fourteen unclocked flip-flops as their input pair | tt_027C_1v80, ss seed 1 | 101 s against 135 s at tt, 154 s against 196 s for seed 1; 1.52 GB against 1.91 GB; offsets at tt -197.6 / -200.1 ps against -197.0 / -200.1 ps |
| ff99892 | model.sp of one range from the run below, run again alone and with a 5 ns ceiling on the step | tt_027C_1v80 | 102 s and 100 s, the same brackets; not taken |
| ff99892 | `signoff sim signoff/tdc.toml model`, block runs and the two ranges at once | tt, ss | tt: block runs 144 s, bisection 115 s, error 0.462 / 0.462 %, brackets within 0.01 ps of section 9's; ss: block runs 49 s, bisection 137 s, error 0.462 / 0.000 % |
| ff99892 | `signoff sim signoff/tdc.toml loop`, the new hints | ss_000C_1v70 | 216 s, gmin stepping still failed; bias_margin 90.06 deg, linebias_margin 61.17 deg |
| ff99892 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it | all rows | 28 min 32 s wall, 10967 s user CPU, exit 0; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1271 s, faults 3 of 3 in 376 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; a seed 159 to 240 s (mean 192 s); loop 334 / 347 / 62 s, convert 396 to 430 s, rate 338 s, model 237 / 251 / 170 s, the third model corner started when the first ended; signoff started the runs in the order of the rows, not of the benches as listed |
| fea28ca | `signoff sim signoff/tdc.toml model`, the four edges at once | tt, ss (two runs at once) | tt: block runs 61 s, bisection 76 s, error 0.000 / 0.462 %; ss: block runs 58 s, bisection 78 s, error 0.462 / 0.000 %; STOP to Q15 at the slowest probe that set it from low 349.5 / 347.8 ps (tt), 439.2 / 411.7 ps (ss) |
| fea28ca | `signoff run signoff/tdc.toml --only faults` (stopped in its clean copy's spec check) | tt, ss, ff | ff15_wrong_tap: lsb_100_error_pct 7.317 / 7.135 / 7.135, lsb_200_error_pct 6.785 / 7.487 / 6.785 at tt / ss / ff, caught; a corner 128 to 183 s (bisection 80 to 120 s, seven conversions an edge) |
| ea69157 | `signoff sim signoff/tdc.toml loop`, KLU and no gmin steps | ss_000C_1v70 | 44 s; the post script's lines equal to the run above |
| ea69157 | `signoff sim signoff/tdc.toml startup`, KLU | ss_000C_1v70 | 21 s and 13 s for the 1 us and 100 us ramps; settle 1.98801 us, equal |
| ea69157 | `signoff sim signoff/tdc_line.toml line`, with and without KLU | ss_000C_1v70 | 43.8 s and 41.5 s, delays equal; not taken |
| ea69157 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it | all rows | 22 min 12 s wall, 8732 s user CPU, exit 0; make test 423 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1036 s, faults 3 of 3 in 235 s: ff15_wrong_tap read 7.317 / 7.135 / 7.135 % and 6.785 / 7.487 / 6.785 % at tt / ss / ff, 114 to 117 s a corner with tt and ss at once), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty. Run times: a seed 142 to 188 s (mean 158 s), nominal linearity 99 to 114 s, loop 54 / 48 / 30 s, convert 355 to 383 s (the last rows' runs), model 215 / 214 / 198 s (block runs 75 to 80 s, bisection 122 to 135 s). Figures: lsb_100_ps 94.948 / 116.291 / 80.505, lsb_200_ps 190.868 / 230.117 / 161.783, lsb_ratio 2.0102 / 1.9788 / 2.0096; dnl 0.0005 / 0.0010 LSB; 30 seeds at ss: LSB_100 108.43 to 120.45 ps (mean 115.22, sigma 3.44, 2.99 %), LSB_200 185.84 to 239.32 ps (mean 215.65, sigma 15.12, 7.01 %), ratio 1.714 to 2.015 (mean 1.870, sigma 0.080, 20 under 1.9), windows and mismatch 1 (30 of 30), worst DNL 0.046 to 0.147 / 0.089 to 0.397 LSB, offset sigma within a seed 1.29 to 4.31 ps; model error 0.000 / 0.462 / 0.462 % (RANGE low) and 0.462 / 0.000 / 0.462 % (RANGE high), transistors' LSB within 94.508 to 95.389 ps at tt RANGE low, error at most 0.92 % from the brackets; STOP to Q15 at the slowest probe that set it from low 349.5 / 439.2 / 270.3 ps at most; supply, start-up, loops, conversion, rate, power, flow, linebias_margin, the line alone and mirror_copy equal to the run at 6fd855c (section 9) |
| 6252a02 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it (documents and plots changed after ea69157) | all rows | 19 min 30 s wall, 7670 s user CPU, exit 0; make test 423 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 916 s, faults 3 of 3 in 198 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty; lock equal (cmp); the nominal figures and the 30 seeds' LSB ranges equal to the run at ea69157 |
| 94f83ab | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it (ngspice.start closes its log on a failed start; the model deck names the searched output once) | all rows | 20 min 18 s wall, 8056 s user CPU, exit 0; make test 423 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 934 s, faults 3 of 3 in 220 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty; nominal LSB, ratio, DNL, power and model figures equal to the run at ea69157 |
| 51ba9c4 | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it (documents only changed after 94f83ab) | all rows | 35 min 56 s wall, 14332 s user CPU, exit 0, over the 30-minute aim with the same benches as at 94f83ab (1.8 times its user CPU on this session's machine); make test 423 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1694 s, faults 3 of 3 in 364 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS; pending list empty; each row's single worst-corner figure in report.json equal to the run at ea69157 |
| 0987a3a | whole .ci/run on a clean clone, CI=true, empty HOME, eight signoff jobs, nothing beside it (tap rails' select boxes reach past the tap ends; extracted netlists byte-identical to those of f543881) | all rows | 33 min 17 s wall (user CPU not recorded), exit 0, over the 30-minute aim; make test 423 passed; signoff/tdc.toml SIGNOFF PASS (spec 23 of 23 in 1591 s, faults 3 of 3 in 331 s), signoff/tdc_line.toml and signoff/tdc_mirror.toml SIGNOFF PASS (drc, lvs, pex pass; areas 11534 and 1840.4 um2); pending list empty; the worst-corner lsb_100, lsb_200, lsb_ratio, dnl_100 and dnl_200 in report.json equal to the run at ea69157; a scratch KLayout enclosure check of diffusion and tap by nsdm and psdm (0.125 um), run outside the repository on this run's GDS, gives no marker in either block |
