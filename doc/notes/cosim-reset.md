# Encoder co-simulation cannot be reset

## 1. Failure

The first convert bench measured the code edges in one transient, moved the STOP times with `alterparam` and `reset`, and ran a second transient. In the scratch run dev_logic.sim.convert_slow (`signoff sim`, tt_027C_1v80, schematic) the second transient printed "This VVP simulation has already run and can not be reused", and the d_cosim instance came up with no ports, so the encoder never clocked. The Icarus run inside d_cosim can start only once in an ngspice session.

## 2. Fix

The convert and rate benches run a single transient. It pauses with `stop when` after each slot that decides later STOP times, the control section moves those STOP sources with `alter`, and the run continues with `resume`.
