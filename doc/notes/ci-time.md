# Whole run over its 30 minutes

## 1. Failure

The whole .ci/run on a clean clone took 43 min 38 s at commit 6fd855c, 40 min 35 s at commit 070e998 and 42 min 59 s at commit 24ec0d5, eight signoff jobs with nothing beside it, against the 30 minutes that the work on the spread between dies sets. In the last of these the spec check of signoff/tdc.toml took 1542 s and its faults 981 s.

## 2. Cause

Read from the file times of that run's folders, and from decks of its run folders run again by hand (ngspice's `rusage` for the split of one run's time):

- **Operating point of the offset replica.** At ss_000C_1v70 the replica's operating point on RANGE low failed Newton's, gmin and source stepping in all 31 runs there (the nominal die and the 30 seeds), and ngspice fell back to a transient operating point: 45 s of a 224 s replica run of seed 1. The hints of the line bias gates, 0.55 and 0.45 of the supply, were those of the first line bias. The gates now sit at 0.80 to 1.14 V, and 0.77 to 1.25 V below the supply, over the three corners and both ranges (scratch operating points of the replica).
- **The replica's unclocked flip-flops.** Fourteen whole flip-flops, never clocked, loaded the pre-elements: 546 of the replica's 2263 devices. Each device is evaluated at every Newton iteration (three quarters of the analysis time is device evaluation).
- **The model bench in one line.** The model bench ran its two block runs one after the other, then bisected both edges of a range in one transient, a range after the other: 386 to 431 s a corner. The planted fault ff15_wrong_tap runs the model bench again at the three corners, and signoff ran two of them at a time, so the fault took two rounds of a corner each (980 s), its edge 15 outside the guides (nine batches of two conversions a range).
- **Gmin stepping in the loop bench.** At tt and ss the loop bench's operating point failed Newton's and gmin stepping on both ranges and was found by source stepping, with ngspice's default solver: 184 and 192 s against 54 s at ff.

Two things were tried on the replica and not taken:

- Looser truncation control (scratch runs of seed 1 at ss_000C_1v70): with trtol 7 in place of 1, a flip-flop on each range had no single 0 to 1 step, and the run, about a sixth shorter, gave no offsets; with trtol 3 the offsets moved by 0.9 to 4.2 ps, against at most 1.1 ps for the new hints.
- Device bypass saved 1 % of a short replica run at tt_027C_1v80 (four periods of RANGE low); it was dropped before for wrong operating points under mismatch (design review, section 4).

## 3. Fix

- The line bias gates are hinted at 1.0 V and at 1.1 V below the supply in every deck (commit ff99892). The replica then converges at once at every corner and range, to the same operating point (within 30 uV), in 7 s for its first period against 45 s.
- The replica's fourteen unclocked flip-flops are their input pair: the two input devices of tdc_saff, the same sizes (tests/test_replica_deck.py compares them with the cell), drains and sources at VSS where the unclocked cell's reset devices hold them (commit ff99892). The replica alone took 101 s against 135 s at tt_027C_1v80 and 154 s against 196 s for seed 1 at ss_000C_1v70 (scratch runs, four at once); its memory is 1.52 GB against 1.91 GB. The nominal offsets moved by at most 0.6 ps. A seed's replica is now another draw (the mismatch numbers are drawn in the order of the devices), so its figures are those of another die.
- The model bench runs the line and the replica's two ranges at once (tdc/ngspice.run_together), and then the four code edges' bisections at once, each edge in a folder of its own with one conversion a probe (commits ff99892 and fea28ca). Each bisection probes the two guides first, then halves; it fails where a bracket end was never moved by a probe, so the edge lies between two simulated conversions (before, both bracket ends were simulated first). The transient starts its conversions 0.2 us after the operating point (0.5 us before). STOP to Q_k is measured where Q_k rises from low. At tt and ss the model bench took 140 s a corner (block runs 58 to 61 s, bisection 76 to 78 s, two corners at once), with the same errors within the brackets' resolution.
- The loop bench and the start-up bench solve with KLU, and the loop bench goes from Newton's straight to source stepping (commit b00581c): the loop bench at ss_000C_1v70 took 44 s against 216 s, with the same figures.
- The benches were listed longest first in signoff/tdc.toml, and the whole run showed that signoff starts the runs in the order of the rows, not of the benches; the first order was put back.

## 4. Result

The whole .ci/run at commit ff99892 took 28 min 32 s (spec check 1271 s, faults 376 s), and at commit ea69157, with the four bisections at once and the loop and start-up benches on KLU, 22 min 12 s (spec check 1036 s, faults 235 s, 8732 s of user CPU against 12285 s at commit 24ec0d5), every configuration SIGNOFF PASS; again at commit 6252a02 (documents and plots changed) in 19 min 30 s with the same figures. The nominal figures moved by at most 0.075 ps (lsb_100 at ff_070C_1v90, through the replica's offsets), and the seeds' figures by about as much as another draw of the replica gives (LSB sigma 2.99 / 7.01 % against 2.93 / 7.02 %). The runs are in doc/runs.md, section 10.

Memory: .ci/run gives signoff one job for each 2.5 GB. The replica now holds 1.52 GB, and the model bench holds up to 4.1 GB in its block runs and 4.3 GB in its bisections (four runs of 1.07 GB). signoff starts the model bench after the linearity bench's runs, beside the convert, rate and flow runs of about 1 GB each, so the whole stays under the machine's 23 GB; the largest total was not measured.

The convert bench is now the last to end (355 to 383 s, started after the loop rows), and the model bench's runs beyond its own job share the cores with it.
