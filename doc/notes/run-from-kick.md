# Power-on clear taken from the start-up node

## 1. Failure

With RUN as one inverter on the start-up node kick (commit 491cba0), a scratch power-up deck (two references with their mirrors, arm latches, lines and banks, one on each range, fed from a supply ramp with no .ic) showed RUN rising twice and falling once at tt_027C_1v80, ss_000C_1v70 and ff_070C_1v90, for 1 us and 100 us ramps (schematic). RUN followed VDD up to 0.8 to 1.26 V before the reference had started, dipped while kick was high, and rose again once the loop ran. The arm latch ended cleared in every case, but only because of the dip.

## 2. Cause

kick's pull-up is a long-channel PMOS that conducts only once VDD is near 1.26 V, so kick stays low, and RUN high, during the first part of the ramp. Three inverters on kick gave the same early rise.

## 3. Fix

RUN is taken from DRIVE (the gate of MN2) through two inverters. DRIVE stays low until the loop carries current. The same deck gave exactly one rise and no fall in all six cases: at 0.750, 0.817 and 0.676 us for a 1 us ramp (tt, ss, ff), 29 to 31 ns after I_REF reached 10 % of its final value, and at 47.4, 52.5 and 41.2 us for a 100 us ramp. The arm latch was cleared when RUN rose. The first inverter draws 3.8 uA (RANGE low) and 6.1 uA (RANGE high) at ff_070C_1v90 and under 0.1 uA at tt_027C_1v80. A first inverter with L=0.5 cut that current but let RUN cross mid-supply at VDD near 0.2 V.
