# Range share short of its count ratio

## 1. Failure

A VBN diode of 16 fixed and 6 switched nfet_01v8 units of L=4, with a W=1 switch, gave a line current ratio of 2.72 against the 2.80 that the unit counts and the reference's 2.04 predict (benches/reference.sp, tt_027C_1v80, schematic).

## 2. Cause

The units run in weak inversion at 0.6 uA, where the copies' unequal drain voltages move their current by a few percent at L=4, and the switch dropped a few mV.

## 3. Fix

Units of W=1 L=8 and a W=4 switch. The line ratio was then 2.745 to 2.788 over the three corners, with 6 switched units.
