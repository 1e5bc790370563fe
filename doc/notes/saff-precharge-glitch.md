# Flip-flop set at the falling clock edge

## 1. Failure

In the linearity bench's replica walk at tt_027C_1v80 (`signoff sim`, schematic) every replica flip-flop read 1 in all 31 periods, although Q was 0 while the clock was high in the periods that came before the crossing. Q rose at the falling clock edge. The inputs keep moving while the clock is high, since the edge runs on down the line, and at the falling edge the output resets of the StrongARM engaged while the tail was still on. The side whose input had meanwhile gone low then charged its output and set the SR latch. In the converter this would turn every code into 15 when STOP falls and the encoder registers the code.

## 2. Fix

The output resets are driven by RST = NOR(CLK, CLKD), where CLKD is CLK delayed by two inverters, so they engage only after the tail has turned off and release at once when CLK rises. The internal node resets stay on CLKB. A scratch deck that swaps the inputs while the clock is high showed Q held through the precharge at tt_027C_1v80, ss_000C_1v70 and ff_070C_1v90 (the far output stayed under 2 mV).
