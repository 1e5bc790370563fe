# Range ratio spread over the corners

## 1. Failure

With the replica line bias, RANGE high doubles R in the reference and adds switched units to the mirror's VBN diode, so the line current falls by a ratio r that the unit counts set. The linearity bench (schematic, StrongARM flip-flops, `signoff sim signoff/tdc.toml linearity --corner C --samples 0`) gave these LSB ratios against the specification's 1.9 to 2.1.

| Attempt | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 |
|---|---|---|---|
| 6 of 22 diode units switched (supply bench at 1.8 V) | 2.19 | | |
| 4 of 20 switched, commit 017a0d4 | 2.0243 | 1.9765 | 2.1938 |
| 4 of 20, both switches of the element doubled (scratch cells) | 2.1879 | 2.1543 | 2.3932 |

## 2. Cause

Each element delay is an unstarved part a and a starved part B that scales with 1/I, so the ratio is 1 + (r - 1)·B/(a + B). With r near 2.55 the runs above put B/(a + B) at 0.63 at ss, 0.66 at tt and 0.76 at ff: the unstarved part shrinks at the fast corner, where the replica bias holds the starving current while the switches get faster. The spread of 0.217 between ss and ff is larger than the 0.2 window, so no unit count of the share meets the row at every corner. Larger switches raise the starved share everywhere but widen the spread.

## 3. Status

Open. The row stands in signoff/pending with the figures of the second attempt, the best of the three. A share that is itself corner-dependent in the opposite sense (larger at ss than at ff), or an element whose unstarved part tracks its starved part, is the next step.
