# Runs behind the figures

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
