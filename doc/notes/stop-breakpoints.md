# Moved STOP edges lose their breakpoints

## 1. Failure

With the STOP sources moved during pauses, the run of benches/convert.sp at tt_027C_1v80 (dev_logic.sim.convert, schematic) printed "time reversal ... in Icarus Shim VPI!" at most encoder clock edges, and signoff voided the run. The same STOP times written into the netlist gave no error, with or without pauses (scratch runs rev_pwl and rev_pause).

A voltage source books its next corner as a breakpoint and reads its coefficients again only when that time is reached. A STOP moved to before its booked corner was stepped over, ngspice rejected the step after d_cosim had already advanced, and the Icarus time ran ahead of the analog time.

## 2. Fix

Every STOP that the control section moves holds a place 0.5 ns before its START in the netlist, so the moved edge always lies after the booked corner, and the deck checks this. The next run of the same bench at tt_027C_1v80 printed no reversal.
