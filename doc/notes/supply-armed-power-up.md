# Supply bench: line still resetting at START

**Seen:** the supply bench (schematic, `signoff sim signoff/tdc.toml supply
--corner tt_027C_1v80 --samples 0`) found no tap crossing at 1.8 V and 1.9 V.

**Cause:** each supply point is a transient of its own, started from a fresh
operating point. There the arm latch may settle armed or cleared. Where it
came up armed, the STOP pulse before START first cleared it and the line was
still resetting when START came at 3 ns, so no tap crossed mid-supply in the
window that the post script reads.

**Fix:** the bench sets the arm latch cleared at time zero (`.ic` on its two
nodes), as after the first STOP pulse that follows power-up. The circuit is
unchanged; the datasheet states that the first STOP after power-up only
clears the arm latch.
