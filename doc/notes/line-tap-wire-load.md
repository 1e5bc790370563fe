# Extracted line slower than its own bench in the converter

## 1. Failure

With the drawn line listed by its layout in signoff/tdc.toml (the cells of commit 219fc81, extracted line and mirror, before the fix that commit 0ba75f3 holds), the linearity bench gave lsb_100_ps 122.72 and lsb_200_ps 251.31 at tt_027C_1v80, against 99.86 ps and 198.6 ps from the line's own bench on the same extraction (`signoff sim signoff/tdc_line.toml line`), and 101.2 ps from the schematic line in the converter. At ss the same 22 % would have put LSB_100 near 146 ps, over the 130 ps limit.

## 2. Cause

The converter's deck carries the estimated wires from the line to the bank (tdc_core: 1.5 fF on every tap and mid, 15 um of metal), which the line does not draw. The line's own bench had left them out. A tap node of the drawn line holds only a few fF of its own (the next element's gates, a flip-flop input and the drawn wiring), so the 1.5 fF lengthen each element by about a fifth: a scratch copy of the line bench with those capacitors added gave 122.13 ps at tt. The schematic line had looked centred only because its missing inner wiring and the added wire estimate roughly cancelled.

## 3. Fix

- The line's bench (benches/line.sp) carries the same wire estimate as tdc_core, so that its row sees the line as the converter loads it.
- The line current is raised by half: each replica feed in tdc_linebias carries 3 I_REF (24 VBP and 48 VBN units, from 16 and 32), so every starving unit carries 3 I_REF. The layout script follows (FEED_P, FEED_N). Static power rises by about 2 I_REF at the supply.
- The higher current lowers the starved share of the element delay (0.55 at ss to 0.66 at ff, from 0.63 to 0.76), so the range ratio fell to 1.887 at tt in the line bench. XR2 in the reference, in series on RANGE high, is lengthened from l=64 to l=71.5, which raises the line current ratio from 2.51 to 2.64 to 2.68 and centres the range ratio.

With the fix (commit 0ba75f3, extracted line and mirror, `signoff sim signoff/tdc.toml linearity --samples 0`): lsb_100_ps 95.379 / 115.34 / 83.864, lsb_200_ps 187.67 / 219.34 / 175.72, lsb_ratio 1.9676 / 1.9017 / 2.0952 at tt / ss / ff.
