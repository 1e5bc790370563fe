# Recovery after STOP left without margin at the slow corner

## 1. Failure

The datasheet gave a minimum of 10 ns from STOP's falling edge to the next conversion, reasoned from the line's reset time, while every bench ran its conversions 95 ns apart. The recovery bench (benches/recovery.sp, `make recovery` at the decks of commit 0d18a04, extracted line, mirror and other blocks schematic) puts the next START 20, 10, 6, 4, 3 and 2 ns after STOP falls, with STOP near mid-scale, and compares each code with a conversion after a long rest. At ss_000C_1v70 on RANGE low a 6 ns gap read code 9 for 7, 4 ns read 13, and 3 and 2 ns read 15. The shortest gap that read right was 10 ns there, 6 ns on RANGE high, 6 and 4 ns at tt_027C_1v80 and 3 and 2 ns at ff_070C_1v90.

## 2. Cause

Every wrong code reads high, as it does when the upper elements of the line are still high from the previous run as the next STOP samples them; the tap waveforms were not examined. The 10 ns minimum held at the nominal slow corner with no margin, and slow dies under mismatch, which run their line through up to three times slower (seed 18 of the whole run at commit a683e2b), were not covered by it.

## 3. Fix

The datasheet's minimum recovery is 20 ns, a factor of 2 over the nominal slow corner, and says that slow dies under mismatch were not run. At 10 MS/s a conversion leaves 95 ns.
