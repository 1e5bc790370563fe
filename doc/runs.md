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
