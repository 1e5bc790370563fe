# Line bias settling after power-up

## 1. Failure

With the amplifier tails at I_REF/4 and the mirror's two 1.25 pF decoupling capacitors, VBNL on RANGE high settled 2.98 us after a 1 us supply ramp at ss_000C_1v70 (benches/startup.sp, schematic), against the 2 us of the start-up row.

## 2. Fix

The mirror's capacitors were removed, since the copies' gate load with R1 filters VBN enough, and the tails went to I_REF/2. The worst settling is then 1.40 us at ss_000C_1v70, 1.00 us at tt_027C_1v80 and 0.67 us at ff_070C_1v90, VBNL on RANGE high after a 1 us ramp. Every signal settles within the ramp for a 100 us ramp.
