# Offset walk too narrow for mismatch

## 1. Failure

In a whole `signoff run` at the flip-flop fix (schematic), the linearity bench's mismatch samples at ss_000C_1v70 failed in the post script with "no single 0 to 1 step": samples 1 to 3 read 1 in every one of the 31 fine-walk periods and sample 5 read 0 in every one. Sample 4, which did run, showed the replica flip-flops' offsets spread from -343 to -319 ps.

## 2. Cause

The fine walk stepped the clock 1 ps a period over 31 periods, 15 ps either side of the point where the coarse walk saw half of the bank flip. With mismatch at the slow corner each flip-flop's offset lies tens of picoseconds from that median, so most of them flipped outside the window.

## 3. Fix

The fine walk steps 2 ps a period over 41 periods, 40 ps either side of the coarse point. The offset is the midpoint of the step, so it is found to within 1 ps, 0.01 LSB. `signoff sim signoff/tdc.toml linearity --corner ss_000C_1v70 --samples 5` then measured every sample; the widest spread was sample 5, from -396 to -322 ps, with DNL 0.62 LSB on RANGE low. The fine walk takes about 30 % longer.
