# Linearity runs killed for memory in CI

## 1. Failure

The first whole .ci/run of the second edition (commit e80c125, clean clone, 8 cores) lost most of its 33 linearity runs: their logs stop after the circuit is read or during gmin stepping, and the kernel log shows ngspice processes of about 2.8 GB each killed for lack of memory. signoff started eight runs at once on a machine of 23 GB.

## 2. Cause

The linearity deck holds the converter and its replica, about 3,000 transistors, and ngspice holds about 1 MB for each kit transistor. The resident size is the same with and without mismatch: 2.88 GB for each of signoff's linearity runs at ss_000C_1v70, nominal and two mismatch samples (ps, commit 0ba75f3).

## 3. Fix

.ci/run gives `signoff run` one job for each 3.5 GB of memory (first 4 GB, before the size was measured), at most one a core: six jobs on this machine of 23 GB.

## 4. Later

From commit a683e2b the linearity bench runs the converter's line and the offset replica as two decks, one after the other (design note on the linearity bench in one deck). The larger, the replica, holds 1.86 GB; .ci/run gives one job for each 2.5 GB, at most one a core: eight on this machine.
