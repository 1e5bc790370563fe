# Flip-flop offsets under mismatch depend on the walk

## 1. Failure

The linearity bench's mismatch samples at ss_000C_1v70 (schematic) gave flip-flop time offsets that moved with the offset walk itself. Sample 4 read offsets of -363 to -355 ps for most flip-flops with a 2 ps walk over 41 periods (`signoff sim ... --samples 5` at commit b92ceb6) and -398 to -386 ps with a 3 ps walk over 51 periods (`signoff sim ... --samples 30` at commit 68d1add), while two of its flip-flops stayed near -337 and -328 ps in both. Sample 5's offsets fall into two groups, near -330 and near -420 ps, and its DNL on RANGE low went from 0.62 to 1.01 LSB between the two walks. Without mismatch every flip-flop flips at the same point in both walks, to 0.01 ps.

## 2. Cause (from the runs above and the scratch decks of the stalled-decision note)

After the tap has risen, the flip-flop's inputs are static and fully apart, and the StrongARM's own feedback is weak against them: near its flip point a decision takes up to about 1 ns, with AN and AP between the rails. Under mismatch some flip-flops settle in that slow state, and what they read depends on how the clock's falling edge, 0.6 ns after the rising edge in the replica, meets it, and so on the walk's timing. The sampler then has no single time offset, and the figure that the bench reads for it is not the converter's.

## 3. Status

Not fixed. The mismatch row stands open with its figure. The flip-flop needs a latch stage that regenerates on its own current once the input stage has set the imbalance (a double-tail sampler is the candidate), so that each decision is complete well before STOP falls and the offset is a property of the flip-flop alone; it is taken up with the mismatch work.
