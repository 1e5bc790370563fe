# Flip-flop decision stalled by the rising tap

## 1. Failure

In the linearity bench's replica fine walk at tt_027C_1v80 (`signoff sim`, schematic) every replica flip-flop read 1 and the post script found no single 0 to 1 step. A scratch deck with one element, its pre-element and its load element feeding one channel of the bank, walking the clock over the crossing, showed a window of about 10 ps (clock 135 to 125 ps before the tap crossing) where Q kept its previous state: at 130 ps before, a flip-flop that held 0 read 0 and one that held 1 read 1, with AN stalled at 0.90 V and AP at 0.27 V.

## 2. Cause

The StrongARM's only pull-up of AN runs through its input device, whose gate is the tap. The tap keeps rising after the clock edge, so in a 0 decision the winning side's input device turns off during regeneration and AN stalls near mid-rail, where the SR latch holds.

## 3. Attempts

- A: a cross-coupled PMOS pair from the tail to AN and AP, w=1 l=0.15. The bypass current was as large as the input current, and a static input was decided with the wrong polarity.
- B: the same pair at w=0.42 l=1. No hysteresis at 1 ps steps (both prior states flip between 134.9 and 133.9 ps before the crossing), but near the flip AN rose only to 0.9 V within 0.9 ns.
- C: l=0.5. Flip between 119.4 and 114.2 ps before, AN 1.06 V at the last 0.
- D: l=0.3. Flip between 114.2 and 108.9 ps before, both prior states alike, AN at least 1.55 V and AP under 5 mV at the last 0, full rails elsewhere; static inputs 300 ps either side decided correctly.

## 4. Fix

D is in the flip-flop: a weak bypass pair, w=0.42 l=0.3, about a fifth of the input device's W/L. It finishes the winner's pull-up once the tap has turned its input device off. The flip point moves about 20 ps later; that shift is common to every flip-flop and is measured by the linearity bench's second bank.
