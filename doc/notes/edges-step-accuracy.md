# Bisected edges moved by the time step

## 1. Failure

`make edges` at commit ea70bc2 (tt_027C_1v80, extracted line) ran to its end, but its bisected edges differed from the crossing-based edges of the linearity bench by up to 70 ps on RANGE low and 390 ps on RANGE high, and four edges on RANGE low (1099.79, 1199.79, 1249.79 and 1349.79 ps) lay at points of the scan: the bisection never saw a 1 inside a bracket whose upper end the scan had seen set.

## 2. Cause

The bench ran at ngspice's default truncation control (trtol 7) with a 1 ns step ceiling. Scratch decks (commit cda86cc, copies of the edges bench's run folder: extracted line, mirror and other blocks schematic; doc/runs.md, section 5) of the same converter at 10 MS/s with STOP fixed after START (1.25 ns on RANGE low, 2.5 ns on RANGE high) were run at three step settings; the line bias held at 1.0329 V (low) and 0.8849 V (high) in every slot, so the converter had no history and the moves below are the integration's:

| Setting | Range | Points over the line's run | Largest move of a tap crossing from slot to slot | Wall time of the deck |
|---|---|---|---|---|
| trtol 7 (as run) | low | about 40 | 37 ps (TAP7 933 to 970 ps) | 107 s |
| trtol 1 | low | about 120 | 2.9 ps | 142 s |
| 5 ps step ceiling | low | about 510 | 0.0 ps; element 94.93 ps | 99 min |
| trtol 1 | high | about 70 | 9.7 ps | 212 s |
| trtol 1, reltol 3e-4 | high | about 110 | 1.2 ps | 286 s |
| trtol 0.3 | high | about 110 | 2.1 ps | 271 s |

With trtol 1 alone, `make edges` (the bench of section 3 without reltol, on commit cda86cc, not committed) bisected every edge, and the new confirming batches (below) passed on RANGE low but found Q6 and Q13 on RANGE high set with STOP 3 ps before their bisected edges, which stopped the run.

## 3. Fix

benches/edges.sp runs with trtol 1 and reltol 3e-4, and two more batches on each range confirm every bisected edge: STOP 3 ps before the edge must leave Q_k low and 3 ps after it must set Q_k. A decision against the edge is listed and fails the post script, which still prints every edge. The run takes several times as long as before, so its time-out in corners/offline.toml is 180 minutes.

## 4. Result

`make edges` at commit 840364f confirmed every edge on both ranges (no misses) and bisected LSB_100 95.313 ps and LSB_200 188.504 ps, against 94.933 and 187.837 ps from the crossings of the linearity bench; the largest difference from the crossing-based edges was +4.02 ps on RANGE low and +8.31 ps on RANGE high, both at edge 15 (doc/runs.md, section 5). The run took 118.6 min wall, 42 min of it at low priority beside the whole .ci/run.
