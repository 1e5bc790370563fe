# Offset search inside the metastable window

## 1. Failure

In the whole .ci/run at commit d3aeac2 (clean clone, schematic), mismatch seed 12 at ss_000C_1v70 gave no linearity value: on RANGE high the search of replica flip-flop 7 read 1 at a clock 267.99 ps before the crossing and 0 at 267.88 ps, 0.11 ps later, and the post script found no single 0 to 1 step.

## 2. Cause

Two probes 0.11 ps apart both lay inside the double-tail flip-flop's metastable window at ss, which is a few ps wide on RANGE high (design note on the double-tail flip-flop). Which way a decision falls there carries no information about the code edge beyond the window's width.

## 3. Fix

The offset is the midpoint between the last 0 and the first 1, and a 1 may lie below a 0 by less than 0.5 ps, half the search's last step, in which case the midpoint of the two is taken. A wider inversion still fails the run. tests/test_linearity.py holds the seed's own probes as a case. With the fix the post script reads that seed as monotonic, with the figures in doc/runs.md.
