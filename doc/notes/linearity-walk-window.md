# Offset walk too narrow for mismatch

## 1. Failure

In a whole `signoff run` at the flip-flop fix (schematic), the linearity bench's mismatch samples at ss_000C_1v70 failed in the post script with "no single 0 to 1 step": samples 1 to 3 read 1 in every one of the 31 fine-walk periods and sample 5 read 0 in every one. Sample 4, which did run, showed the replica flip-flops' offsets spread from -343 to -319 ps.

## 2. Cause

The fine walk stepped the clock 1 ps a period over 31 periods, 15 ps either side of the point where the coarse walk saw half of the bank flip. With mismatch at the slow corner each flip-flop's offset lies tens of picoseconds from that median, so most of them flipped outside the window.

## 3. Fix

First the fine walk stepped 2 ps a period over 41 periods, 40 ps either side of the coarse point. `signoff sim signoff/tdc.toml linearity --corner ss_000C_1v70 --samples 5` then measured every sample, but in the next whole `signoff run` (commit b92ceb6) seeds 16, 20, 21, 25 and 29 of 30 still had a flip-flop whose step lay outside the walk. The walk now steps 3 ps a period over 51 periods, 75 ps either side; the offset is the midpoint of the step, so it is found to within 1.5 ps, 0.015 LSB. The fine walk takes about half as long again as the first one.

The wider walk also showed that under mismatch some flip-flops' offsets depend on the walk itself; that is a fault of the flip-flop, kept in the design note on flip-flop offsets under mismatch.
