# Linearity runs killed for memory in CI

## 1. Failure

The first whole .ci/run of the second edition (commit e80c125, clean clone, 8 cores) lost most of its 33 linearity runs: their logs stop after the circuit is read or during gmin stepping, and the kernel log shows ngspice processes of about 2.8 GB each killed for lack of memory. signoff started eight runs at once on a machine of 23 GB.

## 2. Cause

Under mismatch every transistor carries its own model card, and the linearity deck holds the converter and its replica, about 3,000 transistors.

## 3. Fix

.ci/run gives `signoff run` one job for each 4 GB of memory, at most one a core: five jobs on this machine.
