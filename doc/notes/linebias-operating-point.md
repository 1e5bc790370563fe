# Operating point of the replica loops

## 1. Failure

With the replica loops in the line bias, ngspice's operating point fell back to a transient one in 4 to 5 of 20 mismatch seeds of benches/reference.sp at ss_000C_1v70 (schematic), after gmin and source stepping failed. I_REF then came out 17.7 % low to 25 % high. Start-up source followers from the replica drains onto VBNL and VBPL made it 3 of 20. ngspice options (itl1, gmin, rshunt, KLU, pivrel, vntol, optran), weak pulls and other resistor values did not help. A strong diode load on VBNL and VBPL converged, but removed the loop gain.

## 2. Cause

The amplifier outputs are high-impedance nodes inside two loops that also hold the reference's zero-current state, so Newton's method has several nearby solutions to fall into.

## 3. Fix

Every bench that starts from an operating point gives .nodeset hints: the replica drains at VDD/2, VBNL at 0.55 VDD and VBPL at 0.45 VDD. The reference bench then converged in 20 of 20 seeds, and it checks I_REF against the VBN diode's summed current, so an unsettled operating point stops the run. The circuit itself starts from a supply ramp (benches/startup.sp), which needs no hint.
