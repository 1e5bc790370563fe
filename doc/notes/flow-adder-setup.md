# Encoder ones count too slow at the slow corner

## 1. Failure

With the stock flow settings the routed encoder had -2.57 ns of setup slack on the path from q to the code register at the slow corner (sky130_fd_sc_hd ss_100C_1v60, 5 percent derate), against STOP's 5 ns high phase less the 0.8 ns STOP to Q allowance of the constraints.

## 2. Cause

Synthesis mapped the ones count onto the kit's full-adder cells, and later onto three-input XOR cells, each over 1 ns at that corner, chained four deep.

## 3. Fix

Only flow settings were changed, never the constraints. The adder map is left empty, the xor3 and xnor3 cells are not used, and synthesis runs with -noabc (flow/config.mk). The final setup slack at the slow corner of each attempt:

| Attempt | Setup slack |
|---|---|
| Stock settings | -2.57 ns |
| Full-adder mapping off | +0.016 ns |
| and a 0.5 ns setup margin for repair | +0.051 ns |
| and xor3, xnor3 not used | +0.437 ns |
| and maj3 not used, 1.0 ns margin | -0.366 ns (92 % utilisation) |
| xor3, xnor3 not used, -noabc, 0.5 ns margin (kept) | +0.567 ns |

The larger netlist that ABC then left did not fit the first 40 by 40 um die (detailed placement failed with DPL-0036), so the die is 50 by 50 um.
