# Offset search out of reach on a slow die

## 1. Failure

In the whole .ci/run at commit d3aeac2 (clean clone, schematic line), mismatch seed 19 at ss_000C_1v70 gave no linearity value: on RANGE high all ten probes of replica flip-flops 9 and 15 read 0, so the post script found no 0 to 1 step.

## 2. Cause

Every channel started its search at the same launch lead (100 ps before the replica clock) and moved by 256, 128 ... 1 ps, so it reached leads from -411 to 611 ps. The flip point lies at the channel's propagation (launch to the TAP/MID crossing, through the pre-element and the element) plus the flip-flop's offset. The replica's single starving units set the line current of the whole replica, and on a die whose replica bias is slow the two elements of a channel took more than the 611 ps of lead on RANGE high (that seed's LSB_200 was among the largest of the run, and the 19 finished seeds reached 866.8 ps).

## 3. Fix

The replica deck (then benches/linearity.sp, from commit a683e2b benches/linearity_replica.sp) measures each channel's propagation in the first period, where every channel launches 0.6 ns before the clock, and centres the search of the second period on that propagation plus the expected offset (-230 ps). Eight steps from 128 ps follow, which reach 255 ps either side and end at 1 ps, in the same ten periods as before. Each period's decision is read 1.2 ns after its clock, before the earliest next launch, and the first clock moves from 0.8 to 1 ns so that the first launch comes after time zero. The post script is unchanged: it reads every period's crossing and decision from the waveforms.

## 4. Later change

From commit ea70bc2 the search is centred on the propagation plus -217 ps, the middle of the offsets that the whole .ci/run at commit a683e2b found over the three corners and 30 seeds (-274 to -160 ps), and takes seven steps from 64 ps, which reach 127 ps either side and end at 1 ps, in nine periods. In the whole .ci/run at commit ea70bc2 every seed gave a value (mismatch 30 of 30 good).
