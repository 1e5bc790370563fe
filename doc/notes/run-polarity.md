# Power-on clear held low after start-up

## 1. Failure

The first linearity run after the power-on clear was added (`signoff sim signoff/tdc.toml linearity --corner tt_027C_1v80 --samples 0`, schematic, commit 08f76de) found no tap crossing in the converter: the line never left its reset state. The replica channels in the same run, which have no arm latch, gave their flip-flop offsets as usual.

## 2. Cause

RUN was taken from the start-up node kick through two inverters. kick is high while the reference is off and low once it runs, so RUN followed kick and stayed low in normal operation, which holds the arm latch cleared and blocks its set pulse.

## 3. Fix

RUN is one inverter on kick (commit "RUN is one inverter on the start-up node"), high once the reference runs.
