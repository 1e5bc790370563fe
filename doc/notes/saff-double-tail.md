# Double-tail flip-flop

## 1. Failures on the way

The StrongARM's decision stalled near its flip point and depended on its history and on the clock's falling edge (design notes on the stalled decision and on offsets under mismatch). Its replacement, a double-tail latch with a PMOS input pair, was built in a scratch bench (a launch source into element 0 with its own flip-flop, the element under test and load elements, the clock through the bank's buffer and a fan-out inverter loaded with six clock pins; `signoff sim` on a scratch configuration, schematic). Offsets below are the clock pin at VDD/2 minus the TAP/MID crossing at the flip point.

| Attempt | Corner | Result | Cause |
|---|---|---|---|
| Complement of the usual double-tail, NAND SR latch on SB and RB | tt | flip point moved 23 ps (RANGE low) and 36 ps (high) with the prior state | the NAND gates load SB and RB differently with Q during a long common-mode dip |
| Same, buffered output latch | ss | offsets -97 / -100 ps; near the flip the winning drain node stalled at 0.3 V, and SB and RB hovered for about 250 ps | the rising tap shut its own input device |
| StrongARM-like stack with precharged inner nodes, then drain-gated pull-ups | ss | offsets -124 / -133 ps, then -115 / -123 ps | slow three-device stack, pull-ups fighting the trigger |
| No reset of the input tail | ss | 11 ps faster, flip moved 0.5 ps with the prior state | the tail keeps charge from the last decision |
| Output stage of inverter, pull-down and keeper | ss | decisions 234 to 290 ps even for strong inputs | keeper fights and slow PMOS |
| Q driven straight from SB | ss | prior-state shift 0.54 and 0.87 ps | unequal load on SB |
| Standard-Vt cross-coupled NMOS in the latch stage | ss | decisions over 400 ps at 1 ps from the flip | the latch balances near 0.7 V at 1.7 V, barely above the NMOS threshold |

## 2. Design

A single clock inverter makes CLKB. The input stage has W=1 L=0.15 PMOS inputs on a W=5 PMOS tail, its drain nodes emptied while CLK is low, and two small equal PMOS currents that carry both drain nodes to VDD, so the side whose tap shuts its input device still completes. The drain nodes drive LVT NMOS in series with an LVT cross-coupled pair, under a PMOS tail and cross-coupled pair of the latch's own, and once one side falls the other side's pull-down is cut. SB and RB each drive one inverter and a second one, then drivers with split keepers.

## 3. Result

Same scratch bench, schematic. Offset at tt, ss and ff: -35.2, -65.5 and -15.2 ps on RANGE low, -36.3, -67.5 and -15.7 ps on RANGE high, equal after a 0 and after a 1 to 0.04 ps, and equal with the clock held high 0.6 ns and 5 ns. Over 25 seeds at ss_000C_1v70 the offset sigma is 3.00 ps (low) and 4.61 ps (high). Q settles within 231 ps at ss for crossings 100 ps from the flip and within 257 ps at 10 ps; it takes longer than 300 ps only within about 3 ps (RANGE low) and 6 ps (RANGE high) of the flip. The inputs present 0.55 fF while the line runs (clock low), the same as the StrongARM, and a decision moves its own element's crossing by under 1.1 ps (2.5 to 3.1 ps for the StrongARM). Each conversion draws about 103 to 114 fC a flip-flop at tt, about 35 uW for 17 flip-flops at 10 MS/s. Conversions 100 ns apart, decision time at ff and mismatch after a prior 1 were not run.
