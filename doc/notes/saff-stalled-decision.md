# Flip-flop decision stalled by the rising tap

## 1. Failure

In the linearity bench's replica fine walk at tt_027C_1v80 (`signoff sim`, schematic) every replica flip-flop read 1 and the post script found no single 0 to 1 step. A scratch deck with one element, its pre-element and its load element feeding one channel of the bank, walking the clock over the crossing, showed a window of about 10 ps (clock 135 to 125 ps before the tap crossing) where Q kept its previous state: at 130 ps before, a flip-flop that held 0 read 0 and one that held 1 read 1, with AN stalled at 0.90 V and AP at 0.27 V.

## 2. Cause

The StrongARM's only pull-up of AN runs through its input device, whose gate is the tap. The tap keeps rising after the clock edge, so in a 0 decision the winning side's input device turns off during regeneration and AN stalls near mid-rail, where the SR latch holds.

## 3. Attempts

All in the scratch deck at tt_027C_1v80, schematic; offsets are clock (after the STOP buffer) minus tap crossing.

- A: a cross-coupled PMOS pair from the tail to AN and AP, w=1 l=0.15. The bypass current was as large as the input current, and a static input was decided with the wrong polarity.
- B: the same pair at w=0.42 l=1. No hysteresis at 1 ps steps, but near the flip AN rose only to 0.9 V within 0.9 ns.
- C: l=0.5. AN 1.06 V at the last 0.
- D: l=0.3. Both prior states flip between -114.2 and -108.9 ps with a clock held high, full rails away from the flip. In the linearity bench the replica then read [1, 0, 1, 1, ...]: the tail floats after the clock falls and keeps a charge that depends on how long ago the last decision was, so the flip point moved 11 ps between a 1.2 ns and a 2.4 ns walk period, and the first period (no earlier decision) differed from the rest.
- E: the pair on a small tail of its own, switched and emptied by the clock. Flip point and history as D.
- G: no pair, an always-on PMOS between the two input drains instead (w=0.42, l=0.15 and l=0.5, with and without a tail reset). Q took longer to leave its previous state than in D, and the flip moved little.
- F: D with an NMOS (w=1) that empties the tail while the clock is low. Flip between -120.2 and -119.2 ps for both prior states with the clock held high, and the same points read after a 0.6 ns clock pulse; the walk period moved the flip by about 0.5 ps.

## 4. Fix

F is in the flip-flop: a weak bypass pair from the tail, w=0.42 l=0.3, about a fifth of the input device's W/L, which finishes the winner's pull-up once the tap has turned its input device off, and a tail reset, so that each decision starts from the same state. Near the flip the decision takes up to about 1 ns to reach the SR latch, well inside the 5 ns minimum STOP high time of the datasheet, before the encoder registers the code on STOP's falling edge.
