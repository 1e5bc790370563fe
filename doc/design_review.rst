.. ===========================================================================
.. design_review.rst    findings against the plan and their cover
.. ===========================================================================

=====================
tdc design review
=====================

1. Findings on the plan
=======================

The plan was broken down into failing cases before design work started. The
table below keeps each finding with its severity, the fix that went into the
circuit, logic or benches, and the run that covers it. Figures come from the
schematic with estimated wire loads, run through ``signoff sim`` or
``signoff run`` as named, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - R1
     - Halving MN1's current on RANGE high lowers V_GS(MN1), which puts the
       200/100 ratio near 2.12 to 2.22 at ff, 70 C.
     - high
     - MN1 is sixteen unit instances, and RANGE high switches 3 of them out,
       so MN1 runs at nearly the same current density on both ranges.
     - Reference bench at commit 68d1add, schematic: I_REF(low)/I_REF(high)
       is 2.042 at tt_027C_1v80, 2.049 at ff_070C_1v90 and 2.042 at
       ss_000C_1v70. The line does not double its delay for half the
       current, so the mirror now also switches a share of its VBN diode
       units (4 of 20). linearity.lsb_ratio at commit 017a0d4 is 2.0243
       (tt), 1.9765 (ss) and 2.1938 (ff): the ff corner is open (section 4).
   * - R2
     - Single-inverter taps cross at two common modes, so alternate
       flip-flops decide late and code widths alternate.
     - high
     - Each element is a non-inverting pair. Flip-flop k compares TAP_k with
       MID_k, which cross at one common mode for every element.
     - The double-tail flip-flop (design note) decides within 0.3 ns at
       ss_000C_1v70 outside a window of 3 to 6 ps, with the same flip point
       after a 0 and a 1 and for a clock held 0.6 or 5 ns; its offset sigma
       over 25 seeds at ss is 3.00 ps (RANGE low) and 4.61 ps (high).
       Linearity at commit 0512b09 (scratch configuration): DNL 0.0071 /
       0.0149 LSB at tt_027C_1v80. The mismatch row at ss_000C_1v70 is in
       the whole run of doc/runs.md.
   * - R3
     - The replica bank saw static input offsets only.
     - medium
     - Each replica flip-flop samples its own element, driven by its own
       launch source and pre-element at the real slope and common mode, and
       its time offset is found by its own binary search in one paused
       transient a range (seven steps from 64 ps to 1 ps over nine periods,
       the first of which measures each channel's propagation).
       ``make edges`` bisects every code edge of the whole converter.
     - ``signoff sim signoff/tdc.toml linearity`` at commit e594979: the
       15 offsets agree to 0.2 ps at tt_027C_1v80 and ss_000C_1v70 without
       mismatch. ``make edges`` at commit 491cba0 (StrongARM flip-flops,
       tt_027C_1v80) gave a bisected lsb_100 of 102.0 ps against 101 to
       102 ps from the crossings, but edge 14 lay 75 ps late and moved
       with the conversions before it: the StrongARM's decision depended on
       its history. Rerun at commit 0ba75f3 (double-tail flip-flops,
       extracted line), the bench's own placement check stopped it at
       batch 8 (STOP placement error spread 834 ps against its 0.5 ps
       bound). At commit ea70bc2 it ran to its end, but at ngspice's
       default truncation control its edges lay up to 70 ps (RANGE low)
       and 390 ps (high) from the crossing-based edges: integration error,
       not converter history (design note on the edges bench's time
       steps). At trtol 1 the bisected edges lay within 4.6 ps (low) and
       8.4 ps (high) of the crossing-based edges, but the bench's
       confirmation 3 ps either side of each edge failed at two RANGE high
       edges. With trtol 1 and reltol 3e-4 (commit 840364f; extracted line,
       mirror schematic), ``make edges`` confirmed every edge on both ranges: bisected LSB_100
       95.313 ps and LSB_200 188.504 ps against 94.933 and 187.837 ps
       from the crossings (linearity bench, line and mirror extracted), DNL 0.0082 / 0.0053 LSB, and the largest
       difference from the crossing-based edges +4.02 ps (edge 15, RANGE
       low) and +8.31 ps (edge 15, RANGE high), 0.04 LSB (doc/runs.md,
       section 5). Closed.
   * - R4
     - The reference has no headroom at ss, 0 C, 1.7 V with pfet_01v8.
     - high
     - pfet_01v8_lvt mirror, VBP diode and starving PMOS. MN2 at W=40 near
       weak inversion, PMOS units W=16 L=2.
     - ``signoff sim signoff/tdc.toml reference --corner ss_000C_1v70`` at
       commit 68d1add, schematic: the least V_DS minus V_DSsat over both
       ranges is 232 mV for MN2, 579 mV for MP1, 140 mV for MP2, 758 mV for
       MP3 and 507 mV for the VBP diode. I_REF moves
       -0.88 % (low) and -1.06 % (high) against its value at 1.8 V.
   * - R5
     - The loop bench broke the reference at a node that sits in both
       loops, so it read a gain near 100 and never showed the local loop.
     - high
     - The positive loop is broken between the PMOS mirror gates with the
       gate load copied, and the local loop at MN2's gate.
     - Loop bench in the whole ``signoff run`` at commit b92ceb6,
       schematic, RANGE low / high: gain_peak 0.0792 / 0.0783 at
       tt_027C_1v80, 0.0704 / 0.0699 at ss_000C_1v70 and 0.0930 / 0.0930
       at ff_070C_1v90 (bias_loop, at most 0.5); phase_margin_deg 90.72 /
       90.40, 90.85 / 90.06 and 91.28 / 91.19 (bias_margin, at least 45).
       Both rows pass.
   * - R6
     - A STOP during the line's reset, or a short START pulse, gives a false
       code.
     - medium
     - Arm latch (tdc_arm) set by the rising edge of START and cleared by the
       falling edge of STOP.
     - Convert bench slots 29 (STOP 1 ns before START, reads 0), 30 and 31
       (START with no STOP, the next STOP reads 15) and 32 (2 ns START),
       in the whole ``signoff run`` at commit b92ceb6, schematic:
       convert.code_errors is 0 at tt_027C_1v80, ss_000C_1v70 and
       ff_070C_1v90.
   * - R7
     - The LSB's temperature drift and the crossings were not budgeted.
     - medium
     - The element's V_x is set by the next stage's thresholds, so the LSB
       follows R·C. The crossings are run from corners/offline.toml by
       ``make crossings``.
     - ``make crossings`` at commit 0512b09, schematic: fast devices with
       high R and C at 70 C and 1.7 V give lsb_100 118.47 ps, lsb_200
       259.84 ps (0.16 ps inside its limit) and ratio 2.1933; slow devices
       with low R and C at 0 C and 1.7 V give 101.15 ps, 186.61 ps and
       ratio 1.845. At commit 0ba75f3 (drawn line extracted, line current
       raised by half, range ratio re-centred): 108.26 ps, 231.84 ps and
       ratio 2.1415 at the fast crossing; 101.81 ps, 174.53 ps and 1.7143
       at the slow one. With the line's crossings from a deck of their own
       (commit ea70bc2): 108.23 ps, 231.29 ps and 2.137; 101.11 ps,
       174.63 ps and 1.7271. Both LSB rows hold; the ratio misses at both
       crossings (open case, section 4).
   * - R8
     - CI time was not budgeted.
     - medium
     - One ngspice session a bench and corner. The flip-flop offsets come
       from a nine-period search instead of the first cut's 51-period walk.
     - A linearity run took 209 s of CPU at tt_027C_1v80 and 185 s at
       ss_000C_1v70 (commit e594979), against 373 s and about 680 s in the
       first cut. The whole .ci/run at commit ea70bc2 took 28 min 0 s on
       8 cores (doc/runs.md, section 4). The model bench takes 7.7 to 8.9
       core-minutes a corner (whole run at commit 92c3773), and its
       planted fault runs it again at each corner after the other rows,
       so the whole run with the model is over the 30-minute aim (open,
       section 4).

2. Findings from a second reading
=================================

A second reading of the plan found the three cases below. Each is entered as
it applies to the current design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix or rule
     - Status
   * - 1
     - The model comparison leaves out the arm latch delay, so both bisected
       edges can sit at the top of their brackets and the error reads near
       0 % whatever the transistors do. A bracket of 0.3 LSB also limits
       the error that can be reported to about 2.1 %.
     - The model carries the arm latch delay. Both ends of each bracket are
       simulated first, and the bench fails unless the code edge lies
       between them. The bracket is narrow enough to resolve a 3 % error in
       the LSB.
     - Built. The model's edge k is the arm delay (arm latch and element
       0) plus elements 1 to k plus offset k. Its brackets are 1.5 model
       LSB either side of each predicted edge; two guides 0.13 LSB either
       side and halvings take them under 0.5 % of the 14-LSB span, so the
       error is resolved to about 0.46 %. Up to commit 24ec0d5 both ends
       were simulated first; from commit ff99892 the guides come first and
       the bench fails where a probe has not moved each end of the bracket,
       so the edge lies between two simulated conversions (design note on
       the whole run over its 30 minutes). The
       planted fault ff15_wrong_tap (flip-flop 15 on element 14) reads
       7.18 / 6.79 % at tt_027C_1v80 and 7.47 / 7.12 % at ff_070C_1v90
       (doc/runs.md, section 6).
   * - 2
     - The supply figure taken as two deviations from 1.8 V reports about
       half the specified change (110, 100 and 92 ps read 10 % against 18 %).
     - Each supply figure is ``100·|LSB(1.7 V) - LSB(1.9 V)|/LSB(1.8 V)``.
     - Fixed in the supply post script. tests/test_supply.py checks the
       values 110, 100 and 92 ps against 18 %.
   * - 3
     - The encoder must settle within STOP's high time, but no minimum STOP
       width or flow clock waveform ties the two.
     - The datasheet gives a minimum STOP high time of 5 ns. The flow is to
       be constrained with that high phase, q launched by STOP's rising
       edge plus the slow flip-flop delay and captured by the falling edge.
     - Built. flow/tdc_encoder.sdc clocks STOP at 100 ns with a 5 ns high
       phase, launches q 0.5 ns after STOP rises (the model bench's slowest
       STOP to Q15 at ss_000C_1v70, 493 ps) and captures it on the falling
       edge, with a 5 % derate at the kit's slow and fast corners. Whole
       .ci/run at commit 92c3773: setup slack 0.7305 ns, hold slack
       5.539 ns, no route violations.

3. Findings on the second edition
=================================

The second edition was read once more against the first cut's runs. Each
finding below is entered with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - R9
     - A range ratio near 2.8 would carry the starved part's 17.4 %
       supply shift into supply_200.
     - high
     - Replica bias: for each polarity an amplifier holds a replica
       starving unit's drain at VDD/2 while it carries its share of I_REF.
     - ``signoff sim signoff/tdc.toml supply`` at commit 017a0d4,
       tt_027C_1v80: 8.468 % (RANGE low) and 5.589 % (RANGE high), both
       under 12 %. The line current moved -1.12 to +1.43 % from 1.7 to
       1.9 V (reference bench, commit 40a7a7a). Loop bench: the replica
       loops keep 53.2 to 65.7 degrees of margin over the corners and
       ranges, 57.95 at ff_070C_1v90 with the final share. At commit
       0ba75f3 (line current raised by half, drawn line extracted): 9.925 %
       and 5.922 %; linebias margin 54.6 / 55.12 / 60.54 degrees at tt /
       ss / ff.
   * - R10
     - The model bench cannot bisect through the encoder, since d_cosim
       runs once an ngspice session.
     - high
     - The model bench and make edges read Q1 and Q15 (Q_k) without the
       encoder, in one transient with pauses.
     - make edges is built this way (commit e119452), and so is the model
       bench (benches/model.sp): a transient a range after alterparam and
       reset, paused after each pair of conversions to place the next
       STOPs. In the whole .ci/run at commit 92c3773 (line and mirror
       extracted) the model's LSB is within 0.462 % of the transistors' at
       every corner on both ranges, and within 0.93 % by the bounds of the
       final brackets (doc/runs.md, section 6).
   * - R11
     - The CI budget was a third of the measured cost.
     - medium
     - Each replica channel has its own launch source and pre-element, and
       each flip-flop's offset its own binary search in one paused
       transient a range.
     - 209 s (tt) and 185 s (ss) of CPU a linearity run at commit e594979,
       under the 4 core-minute aim; 415 to 540 s at commit 0ba75f3 with
       the larger replica line bias, the extracted line and the double-tail
       flip-flops, and a whole .ci/run of 74 minutes at commit f1db12c.
       From commit a683e2b the bench runs the converter's line and the
       replica as two decks, with KLU (design note on the linearity bench
       in one deck): in the whole .ci/run at commit ea70bc2 a linearity
       run took 174 s wall at tt_027C_1v80 and 256 to 357 s (median
       290 s) for a mismatch seed, eight runs at once on 8 cores, at most
       1.9 GB each; the whole .ci/run took 28 min 0 s, under the
       30-minute aim. Repeated at commit 840364f with the same figures, it
       took 41 min 42 s, over the aim: the spec check took 2372 s against
       1579 s, and each linearity run about 1.5 times as long (261 s at
       tt_027C_1v80, 401 to 529 s a mismatch seed) on that session's
       machine, with the same benches. Timed with three runs at once at ss_000C_1v70
       (doc/runs.md, section 4), the nominal run took 164 s of CPU, under
       the 4 core-minute aim, and a mismatch seed about 265 s (4.4
       core-minutes), over it: the fifteen replica channels of an
       independent draw switch at their own times (open, section 4).
   * - R12
     - Power-up can leave the line armed, so the first conversion reads 15.
     - medium
     - RUN from the reference (DRIVE through two inverters) holds the arm
       latch cleared and blocks its set pulse until the reference runs.
     - Scratch power-up deck, both ranges, 1 us and 100 us ramps, tt, ss
       and ff: one clean rise of RUN 29 to 31 ns after I_REF reaches 10 %
       of its final value, latch cleared (design note on the power-on
       clear). The convert bench starts from a 1 us supply ramp with no
       .ic and checks a middle code in its first slot.
   * - R13
     - A 3 % shared-bias LSB sigma does not fit in 300 uW.
     - medium
     - Mirror units of W=1 L=8 and W=4 L=4, each group sized under 2 %;
       the die-to-die LSB spread is printed a seed and stated in the
       datasheet.
     - Reference bench, 20 seeds at ss_000C_1v70 (commit 40a7a7a): line
       current sigma 2.15 / 2.73 % (low / high) of which the mirror and
       line bias chain give 1.23 / 1.84 %. Over the 30 linearity seeds at
       commit 0ba75f3 (drawn line extracted, 3 I_REF a starving unit) the
       LSB sigma is 10.5 % (RANGE low) and 27 % (RANGE high), set by the
       two replica starving units; figures in the datasheet. The 3 % aim
       is not reached without the trim code.

4. Open cases
==============

Every row of the specification and the project's rows are met in the whole
.ci/run at commit 6fd855c, with replicas of nine line units, R doubled by
equal units and the mirror's fine share, and again, with the same cells and
faster benches, at commit ea69157 in 22 min 12 s; the project's pending list
is empty. The aims and cases below are missed or open. The runs are named in
doc/runs.md.

- lsb_ratio is met at the three corners (2.0102 / 1.9788 / 2.0115, whole
  run at commit 6fd855c; 2.0102 / 1.9788 / 2.0096 at commit ea69157), with
  0.079 of spare at ss and 0.089 at ff. It
  misses at the crossing of slow devices with low R and C (1.812, ``make
  crossings`` at commit bdd4be0; 2.0768 at the other crossing), which is
  run outside CI. Under mismatch 20 of the 30 dies at ss_000C_1v70 have a
  ratio under 1.9 (R22).
- The whole .ci/run took 43 min 38 s at commit 6fd855c (spec check
  1650 s, faults 902 s, 13069 s of user CPU), over the 30-minute aim.
  From commit ff99892 the line bias hints hold the replica's operating
  point at ss without stepping, the replica's unclocked flip-flops are
  their input pair, the model bench runs its block runs and its four
  bisections at once, and from commit b00581c the loop and start-up
  benches solve with KLU (design note on the whole run over its 30
  minutes). The whole .ci/run at commit ea69157 took 22 min 12 s with
  nothing beside it (spec check 1036 s, faults 235 s, 8732 s of user CPU):
  met. A mismatch seed of the linearity bench took 142 to 188 s (mean
  158 s), eight at once, and the model bench 198 to 215 s a corner, 5.7 to
  6.5 core-minutes, under its 8 core-minute budget (doc/runs.md, section
  10).
- A linearity run under mismatch takes about 2.6 core-minutes, under the
  4 core-minute aim of finding R11. Besides the changes above, looser
  truncation control was tried again and not taken: it moved the offsets
  by up to 4 ps or left flip-flops without a single 0 to 1 step.
- Start-up holds its 2 us row by 12 ns at ss_000C_1v70 (R23).
- The recovery after STOP falls was measured at the three corners on the
  nominal die (``make recovery``, doc/runs.md, section 9). The datasheet's
  minimum is 20 ns; slow dies under mismatch were not run.

5. Findings on the drawn line and the third edition
===================================================

The landing that drew the line and the mirror was read against its whole
run (commit 00b40d2) and its mismatch seeds, and the plan's third edition
was read against its budgets. The fixes are built: replicas of nine line
units, R doubled by equal units, and a range share with fine units. The
whole run named in each row is the ``.ci/run`` of a clean clone at commit
6fd855c (run W of the datasheet), with the line and the mirror extracted
and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and its result
   * - R14
     - The LSB is not held between dies: over the whole run's 30 seeds at
       ss_000C_1v70 LSB_100 spreads 16.7 % (6 seeds outside 70 to 130 ps)
       and LSB_200 43.5 % (9 outside 140 to 260 ps). One minimum-size
       replica unit a polarity sets the gate of all 162 starving units of
       that polarity.
     - high
     - Each replica is an array of nine line units, three stacks of three
       in parallel, centred over the line, chosen from six variants
       measured side by side (design note on the line bias variants). The
       linearity bench runs each seed's line to TAP16 and prints a 0 or 1
       figure for both LSBs inside their windows, held by the project's
       row windows (29 of 30).
     - Met. Whole run: windows 1 (30 of 30 seeds inside both windows),
       LSB_100 108.71 to 120.49 ps (sigma 2.93 %), LSB_200 186.19 to
       239.40 ps (7.02 %), every seed's line through TAP16 on both
       ranges. The table of shares for the arrays (design note on the line
       spread shares, section 9, schematic) gives an RSS of 3.27 / 9.13 %,
       the NMOS array 3.00 / 8.57 %, against 2.83 / 7.10 % over 30 line
       bench seeds.
   * - R15
     - The range ratio holds by 0.005 at ff and 0.011 at ss, and RANGE
       lengthens R 2.12 times, not twice.
     - medium
     - R doubled by two equal res_high_po units (XR2 = XR1). The mirror's
       share of 10 switched units and four fine units, each five units in
       series, makes up the rest; a fine unit moves the line current ratio
       by about 0.7 %.
     - Met at the three corners: lsb_ratio 2.0102 / 1.9788 / 2.0115 at tt / ss / ff in the
       whole run. ``make crossings`` at commit bdd4be0 gives 2.0768
       (ff_070C_1v70_rchigh) and 1.812 (ss_000C_1v70_rclow), the second
       outside the window; the crossings are outside CI (design note on
       the range ratio spread, section 5).
   * - R16
     - The README and datasheet called the LSB rows extracted, where only
       the line and the mirror are drawn.
     - medium
     - Each figure says which blocks run from their extraction and which
       from their schematics. The bank is the next block to be drawn.
     - Done in the wording: the README and the datasheet name the view of
       every row (extracted line and mirror, the flip-flops, arm latch and
       reference from their schematics with the estimated tap wires). The
       bank's layout is open.
   * - R17
     - No share of bias units holds the ratio to 1.92 to 2.08 at both ss
       and ff: the starved share of the element moves from 0.55 to 0.66.
     - high
     - The share only centres the ratio. The arrays' copy error, larger at
       the lower current of RANGE high, moves every corner alike, and the
       starved share now moves little over the corners.
     - Met at the corners, open at the crossings. The line bench (extracted
       line, commit 1a62e6c) gives a starved share of 0.4318 / 0.4168 /
       0.4310 at tt / ss / ff, a factor 1.036 against the 1.17 that the
       window allows; lsb_ratio is inside 1.92 to 2.08 at the three
       corners. At ss_000C_1v70_rclow the ratio is 1.812.
   * - R18
     - A 5 % LSB sigma does not hold the ratio between dies.
     - high
     - The ratio between dies is printed, not budgeted.
     - The linearity bench prints each seed's ratio. Whole run: 1.713 to
       2.016 over the 30 seeds at ss_000C_1v70, mean 1.870 against the
       nominal 1.9788, with 20 seeds under 1.9. The seeds' LSB_200 sits
       6.3 % under the nominal die on average, which the linear table of
       shares does not show (R22).
   * - R19
     - The replica current that a 5 % budget needs does not fit the power
       row.
     - high
     - The budget follows from the LSB windows, sized on RANGE high after
       the other device groups; a lower I_REF is not a way to pay for it.
     - Met. The arrays reach 2.93 / 7.02 % with the replica at the same
       current, and the power row holds at 244.34 uW (whole run,
       rate bench, tt_027C_1v80).
   * - R20
     - Starving units on the output side of the switch lengthen the LSB by
       about 25 % at minimum length.
     - medium
     - Dropped from the plan.
     - None needed (design note on the starving charge).
   * - R21
     - A longer replica lowers its loop's phase margin, and compensation
       can break start-up.
     - medium
     - Every variant runs the loop, start-up and supply benches, with its
       compensation budgeted: a resistor and MIM capacitor from each
       replica drain to its rail.
     - Met in the whole run: linebias_margin 58.97 / 61.17 / 55.06 deg at tt / ss /
       ff, start-up at most 1.5679 / 1.9880 / 1.1797 us, supply shift
       10.970 / 8.871 % (RANGE low / high, tt_027C_1v80). Start-up holds
       its 2 us by 12 ns at ss_000C_1v70, on the RANGE high line bias (R23).
       The line bias keeps 53.4 mV of headroom at ss_000C_1v70, over the
       50 mV asked (reference bench, commit 6fd855c, schematic). Each variant's figures are in the design note
       on the line bias variants.
   * - R22
     - Under mismatch the dies sit below the nominal die on RANGE high: over
       the 30 seeds at ss_000C_1v70 the mean LSB_200 is 215.66 ps against
       the nominal 230.12 ps, and the mean ratio 1.870, so most dies' ratio
       is under 1.9 while every corner row is met.
     - medium
     - None yet. The corner rows judge the nominal die; centring the
       population would move the ratio at ff towards 2.1.
     - Open. Printed by the linearity bench (whole run) and by the line
       bench's 30 schematic seeds (design note on the line spread shares,
       section 9). The cause is not measured; the line's own starving
       units, drawn at 55 mV, raising the mean current is one that fits.
   * - R23
     - Start-up holds its 2 us row by 12 ns at ss_000C_1v70: after a 1 us
       ramp VBNL and VBPL of the RANGE high line bias settle within 1 % at
       1.953 and 1.988 us, against 1.69 us before the arrays.
     - medium
     - None yet. The steps follow one another on RANGE high: I_REF is
       within reach of its value about 0.1 us after the ramp, VBP comes
       down to 1.05 V by 0.4 us, the NMOS replica's drain rises from 0.07
       to 1.66 V between 0.2 and 0.6 us, and only then does the amplifier
       slew VBNL from 0.13 to 0.99 V at about 0.7 V/us, its tail current
       (5/8 of a copy that RANGE high divides by about 3.3) into the
       1.8 pF gate capacitor. A tail that holds its current on RANGE high,
       or a slew boost at start-up, would restore margin; a smaller gate
       capacitor costs phase margin, which is 55.06 deg at ff.
     - Open. Start-up bench in the whole run: 1.5679 / 1.9880 / 1.1797 us
       at tt / ss / ff, met. The steps above are from a scratch copy of
       the start-up bench that writes the RANGE high nodes
       (ss_000C_1v70, 1 us ramp, schematic line, commit 35ecf71), whose
       worst figure is 1.828 us. One attempt, not taken: both tails at a
       full copy (8 and 16 units in place of 5 and 10) gave 1.428 us on
       the same scratch run and a line bias margin of 57.93 / 60.50 /
       57.33 deg at tt / ss / ff, but left the VBPL amplifier's input
       device XMNIa at -1.0 mV of headroom at ss_000C_1v70 on RANGE low,
       against the 50 mV asked (reference bench, schematic; scratch cells
       on commit 7a2d1bb, not committed).
   * - R24
     - The datasheet named no supply ramp, said RUN blanks settling, gave
       the schematic's line bias margin for the drawn line, and named one
       ratio crossing.
     - low
     - Stated in the datasheet and README.
     - None, documents only.
