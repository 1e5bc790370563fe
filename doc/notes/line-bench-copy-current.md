# Line bench figures lost after the transient

## 1. Failure

The line bench's first run with the copy current (tt_027C_1v80, extracted line, an uncommitted draft of commit be4967a) stopped with "&copy_ua: no such variable", and gave no delay figures on either range.

## 2. Cause

The copy current was summed in the operating point's plot. The transient that follows makes a new current plot, so the vector was out of reach when the figures were written.

## 3. Fix

The sum is kept in a control variable (`set copy_text = $&copy_ua`) before the transient and written from there. The same run then gave 94.948 / 187.367 ps, a copy current ratio of 3.2486 and a starved share of 0.4329 (before the mirror's fine units).
