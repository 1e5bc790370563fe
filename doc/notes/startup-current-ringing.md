# Start-up bench read zero from two deck faults

## 1. Failure

The first runs of benches/startup.sp at tt_027C_1v80 with a 1 us ramp (schematic) read settle_us = 0 for both ranges, and two faults in the deck were behind it. In an ngspice control section `>` inside a `let` is read as output redirection, so `let outside = a > b` wrote a file and left the vector wrong. Once that was mended, the output current alternated between 9.86 and 10.22 uA from one time step to the next during the ramp. This is trapezoidal-rule ringing on a branch current fed through capacitors by a ramping supply, and not a circuit response.

## 2. Fix

Every comparison in the control sections of the bias benches uses `gt` and `lt`, and the start-up deck sets `option method=gear` before the transient. After the fix the same run showed a smooth ramp, I_REF reaching half its final value at VDD near 1.3 V and settling within 1 % 5 ns after the end of the ramp.
