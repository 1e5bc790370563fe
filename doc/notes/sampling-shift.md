# Code edges lie about one LSB before the tap crossings

## 1. Failure

The convert bench first placed each STOP at the middle of its code from the tap crossings alone (TAP_k crossing MID_k, less the delay from STOP to the bank clock CK1). At tt_027C_1v80 (dev_logic.sim.convert_slow, schematic) 14 of 20 codes read one high. The flip-flops decide well after CK1 crosses mid-supply, and the line moves on meanwhile.

## 2. Fix

The convert and rate benches bisect the code edge of flip-flop 8 over six conversions on each range and shift every crossing-based edge by the difference. At tt_027C_1v80 (dev_logic.sim.convert, schematic) the shift was -131 ps with RANGE low and -137 ps with RANGE high, against an LSB of 102 ps and 162 ps in that run. Any method that takes code edges from the crossings must carry this term, since it is larger than half an LSB.
