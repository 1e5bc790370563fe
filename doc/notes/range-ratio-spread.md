# Range ratio spread over the corners

## 1. Failure

With the replica line bias, RANGE high doubles R in the reference and adds switched units to the mirror's VBN diode, so the line current falls by a ratio r that the unit counts set. The linearity bench (schematic, StrongARM flip-flops, `signoff sim signoff/tdc.toml linearity --corner C --samples 0`) gave these LSB ratios against the specification's 1.9 to 2.1.

| Attempt | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 |
|---|---|---|---|
| 6 of 22 diode units switched (supply bench at 1.8 V) | 2.19 | | |
| 4 of 20 switched, commit 017a0d4 | 2.0243 | 1.9765 | 2.1938 |
| 4 of 20, both switches of the element doubled (scratch cells) | 2.1879 | 2.1543 | 2.3932 |
| 4 of 20, drawn line extracted, 3 I_REF a starving unit, XR2 l=71.5 (commit 0ba75f3) | 1.9676 | 1.9017 | 2.0952 |
| the same cells, line bias centred over the row (whole .ci/run, commit f1db12c) | 1.9715 | 1.8965 | 2.096 |
| the same cells, the line's crossings from a deck of its own with a 5 ps step (commit a683e2b, `signoff sim`) | 1.9786 | 1.9111 | 2.0953 |

## 2. Cause

Each element delay is an unstarved part a and a starved part B that scales with 1/I, so the ratio is 1 + (r - 1)·B/(a + B). With r near 2.55 the runs above put B/(a + B) at 0.63 at ss, 0.66 at tt and 0.76 at ff: the unstarved part shrinks at the fast corner, where the replica bias holds the starving current while the switches get faster. The spread of 0.217 between ss and ff is larger than the 0.2 window, so no unit count of the share meets the row at every corner. Larger switches raise the starved share everywhere but widen the spread.

## 3. Fourth attempt

Raising the line current by half (design note on the line's tap wire load) lowered the starved share to 0.55 at ss, 0.59 at tt and 0.66 at ff (line bench, extracted line), a spread of 0.11. The window then allows a line current ratio r with r - 1 between 0.9/0.55 and 1.1/0.66, that is 1.64 to 1.67. RANGE high now also lengthens R by 12 % more than it doubles it (XR2 l=71.5 against XR1 l=64), which puts r at 2.63 to 2.68. The linearity bench, with the line and mirror extracted, gives 1.9676, 1.9017 and 2.0952: inside the window at all three corners, by 0.0017 at ss and 0.0048 at ff. The 0.02 of spare on each side that the issue asks for would need a spread of the starved share under 0.096; the design does not reach it.

## 4. Status

Met at the three corners, without the asked spare. The whole .ci/run at commit f1db12c read 1.8965 at ss; the cause was in the bench, not the circuit: the converter's tap crossings were taken in the same deck as the replica's offset search, with the steps that the search's events set, and LSB_100 came out about 0.4 ps (0.4 %) long at every corner (design note on the linearity bench in one deck). With the line's crossings from a deck of its own and a 5 ps ceiling on the step, the same cells give 1.9786 / 1.9111 / 2.0953 at tt / ss / ff: inside the window by 0.011 at ss and 0.005 at ff. The corner spread is 0.184, so 0.02 on each side is out of reach while the starved share spreads from 0.55 to 0.66; a share that is itself corner-dependent in the opposite sense (larger at ss than at ff), or an element whose unstarved part tracks its starved part, is the next step. The crossings of corners/offline.toml give 2.137 (fast devices, high R and C, 70 C, 1.7 V) and 1.7271 (slow devices, low R and C, 0 C, 1.7 V) with the new bench at commit ea70bc2 (doc/runs.md).

## 5. Equal R, arrays and a fine share

RANGE now doubles R with two equal res_high_po units (XR2 = XR1), and the replicas are arrays of nine line units (design note on the line bias variants). The array's copy error grows at the lower current of RANGE high, which lengthens LSB_200 at every corner alike, and the starved share of the element delay no longer moves much over the corners: 0.4318 / 0.4168 / 0.4310 at tt / ss / ff (line bench, extracted line, commit 1a62e6c), against 0.55 to 0.66 before. The mirror's share centres the ratio with 10 switched units and four fine units of five units in series, each fine unit about 0.7 % of the line current ratio (reference bench, schematic).

| Cells | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 | ff_070C_1v70_rchigh | ss_000C_1v70_rclow |
|---|---|---|---|---|---|
| 10 switched units (commit 69d46c1) | 1.9734 | 1.942 | 1.9723 | | |
| 10 switched and 4 fine units (commit 1a62e6c) | 2.0102 | 1.9788 | 2.0115 | 2.0768 | 1.812 |

The figures are the linearity bench's, with the line and mirror extracted and the other blocks from their schematics (`signoff sim signoff/tdc.toml linearity --samples 0` and `make crossings`). The ratio holds the window at the three corners by 0.079 at ss and 0.089 at ff. At the crossing of slow devices with low R and C it is 1.812, outside the window. Low R raises I_REF, so the starved part of the element shrinks against the slow switches' unstarved part, and the ratio falls with the starved share; the line bench has no run at the crossings, so this cause is inferred and not measured. The crossings are outside CI and not rows of the specification; their miss is recorded here and in doc/runs.md.
