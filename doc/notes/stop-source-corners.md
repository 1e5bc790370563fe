# Moved PWL corners and measured time resolution

## 1. Failure

Two faults met while building benches/edges.sp (scratch decks, plain ngspice, schematic). A PWL source altered during a pause put its new edges up to 0.35 ns late when all of its old corners already lay in the past. And the first edges run failed its own STOP placement check with a 9.7 ps spread, because it subtracted two absolute times near 10 us, which ngspice's measures keep to 7 significant digits.

## 2. Fix

Every moved source keeps one corner not yet reached ahead of the moved ones, which brought the placement error under 0.04 ps, and the bench measures each START to STOP interval directly with one trig and targ measure.
