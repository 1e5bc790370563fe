# Linearity bench in one deck: slow, and its line crossings not converged

## 1. Failure

The whole .ci/run at commit f1db12c took 74 minutes (426.8 CPU-min) against the 30-minute aim. Its 33 linearity runs took 6.3 to 17 minutes each (file times in signoff's run folders), and each held 2.9 GB, so only six ran at once.

Profiling one of them at tt_027C_1v80 alone (ngspice `rusage all`, a copy of signoff's run folder) showed a second fault: the converter's tap crossings depended on the replica. Run alone with a 2 ps, 5 ps or 10 ps ceiling on the step, the converter's line gives LSB_100 = 94.90, 94.93 and 95.06 ps; inside the one deck, where the steps are whatever the replica's search and the truncation control give, it gave 95.34 ps, and 98.79 ps with ngspice's default truncation control (trtol 7) in place of trtol 1. The deck overstated LSB_100 by about 0.4 ps, and its DNL at tt (0.016 LSB) was mostly this step noise.

## 2. Cause

- The deck held the converter (about 1,150 transistors) and the offset replica (about 2,200) in one circuit of 20,339 equations. The converter's line runs once, in the first 4.2 ns of each range, but every step of the replica's 30 ns search evaluated it again.
- ngspice used its default solver, Sparse 1.3: matrix factor and solve took 60 s of the 150 s of a range's transient.
- The kit puts each device's 48 model bins inside its subcircuit, with parameters that depend on the instance, so ngspice holds about 0.85 MB for each transistor whatever the seed.
- One truncation control served both parts, so the line's edges got the steps that the replica's events asked for, not those that its own accuracy needs.

## 3. Fix

- The linearity bench is now a command bench (benches/linearity.py) that runs two decks one after the other in the run folder, each with the corner's models and the cells' netlists from signoff in front: benches/linearity_line.sp, the converter alone, 6 ns a range with a 5 ps ceiling on the step, and benches/linearity_replica.sp, the offset search as before. tdc/ngspice.py composes and runs a deck and fails on an ngspice error, a failed measure, a run at the wrong temperature or an output not written (tests/test_ngspice.py).
- `.options klu` in the linearity decks and in convert, rate and supply: the factor and solve time fell from 60 s to 10 s a range.
- With KLU, the operating point of seed 24 at ss_000C_1v70 fell into the reference's zero-current state (VBN 0.164 V), where Sparse had reached the working one only through source stepping. Every deck that starts from an operating point now gives ngspice hints for the reference's nodes as well as the line bias loops, and the bench checks the replica's bias at time zero as it did the converter's.
- Device bypass (`.options bypass=1`) was tried and dropped: 15 % faster, but at the same seed it let the operating point stop at a non-solution with every inverter at mid-supply.
- The supply bench's step ceiling goes from 1 ps to 5 ps (its LSB at 1.8 V equals the linearity bench's, 94.932 ps).

Measured alone at commit 80eea9f plus these changes (`signoff sim signoff/tdc.toml linearity`, schematic of the reference, arm and flip-flops, line and mirror extracted): 3 min wall at tt (37 s for the line, 2 min 19 s for the replica), 4.7 to 4.9 min for a mismatch seed with four other runs beside it, at most 1.86 GB. .ci/run now gives signoff one job for each 2.5 GB, eight on this machine. The figures moved by the step accuracy: LSB_100 94.932 / 114.64 / 83.542 ps and lsb_ratio 1.9786 / 1.9111 / 2.0953 at tt / ss / ff, against 95.251 / 115.666 / 83.843 ps and 1.9715 / 1.8965 / 2.096 in the whole run at f1db12c. The whole run after the fix is in doc/runs.md.
