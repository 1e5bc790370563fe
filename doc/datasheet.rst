.. ===========================================================================
.. datasheet.rst    tdc converter datasheet
.. ===========================================================================

===============================================
tdc, 4-bit delay-line time-to-digital converter
===============================================

1. Description
==============

tdc measures the interval from a START edge to a STOP edge with a 100 ps LSB
over 15 codes, or a 200 ps LSB when RANGE is high. It is built in SKY130 for
1.7 to 1.9 V and 0 to 70 C, and serves the optical channel of a wrist-worn
health monitor, where START is the laser pulse and STOP the photodiode
comparator's output.

The rising edge of START sets an arm latch, whose output runs down a line of
delay elements. Each element is a non-inverting pair of current-starved
inverters. A replica line bias sets their starving currents through the
gates VBNL and VBPL: for each polarity an amplifier holds the drain of a
replica at half the supply while it carries a mirrored copy of a
threshold-referenced current, I_REF = V_GS(MN1)/R. Each replica is an array
of nine of the line's own starving units, three stacks of three in
parallel, so that its threshold error between dies is a third of one
unit's. The element delay follows R·C and moves little with the supply.
RANGE high puts a second res_high_po unit, equal to the first, in series
with R, and adds 10 switched units and four fine units (five units in
series each) to the 16-unit VBN diode of the mirror. The line current then
falls by 3.31 (NMOS replica) and 3.37 (PMOS replica) at tt_027C_1v80
(reference bench on the schematic at commit 1a62e6c, doc/runs.md section
9), and the LSB doubles.

On the rising edge of STOP fifteen double-tail flip-flops each compare the
output of element k (TAP_k) with its inner node MID_k. The two cross once,
at the same common mode for every element. The encoder counts the ones of
the thermometer code, so a single bubble moves the code by one LSB at most,
and registers the count on the falling edge of STOP. The falling edge of
STOP also clears the arm latch, and the line resets behind it. The RUN
output of the reference holds the arm latch cleared at power-up, so the
line is not left armed by the supply ramp. RUN releases the latch once the
reference has started, before the line bias has settled, so RUN does not
blank the conversions that follow, and a code is valid only after the
settling time of section 6.

Element 0 turns the arm latch's sharp edge into a starved ramp for element 1,
and elements 16 and 17 follow element 15, so every element sees the same
drive and load. Two dummy flip-flops, clocked like the rest, sit on the
nodes of element 0 and element 16.

2. Block diagram
================

The converter is an analog macro (tdc_core) followed by a synthesisable
encoder (tdc_encoder).

::

   START --> arm latch --> element 0 --> element 1 ... element 15 --> 16 --> 17
   STOP  --^ (clear)  ^ RUN                      | MID_k, TAP_k
                      |                          v
   STOP  --> STOP buffer --> 17 flip-flops (TAP_k against MID_k) --> Q1..Q15
                      |                                               |
   STOP, rst_n -------+--------------------------------> encoder --> code[3:0]
                      |
   RANGE --> reference (I_REF = V_GS/R) --> bias mirror --> VBN, VBP
                                               --> line bias --> line

The blocks are listed below with the view in which the benches simulate
them. Only the line and the mirror are drawn.

===========  =======================================================  ===========================
Block        Contents                                                 View in the benches
===========  =======================================================  ===========================
Reference    threshold-referenced I_REF, start-up, RUN                schematic
Bias mirror  VBN and VBP diodes with the range share                  extracted
Line         line bias (two replica amplifiers) and elements 0 to 17  extracted, one drawn block
Arm latch    START set pulse, STOP clear pulse, NAND latch            schematic
Bank         STOP buffer, clock fan-out, 17 flip-flops                schematic
Tap wires    15 um from each tap and mid to its flip-flop             estimate, 1.5 fF a net
Encoder      ones count with registered output                        SystemVerilog (d_cosim)
===========  =======================================================  ===========================

The drawn line, with its line bias, and the drawn mirror are shown below.

.. image:: tdc_line.png
   :alt: layout of the delay line with its line bias

.. image:: tdc_mirror.png
   :alt: layout of the bias mirror

3. Pins
=======

The analog macro and the encoder have the pins below.

=========  =========  =====  ==============================================
Pin        Block      Dir    Function
=========  =========  =====  ==============================================
VDD        core       in     supply, 1.7 to 1.9 V
VSS        core       in     ground
START      core       in     rising edge starts an interval
STOP       core, enc  in     rising edge samples the line, falling edge
                             registers the code and clears the arm latch
RANGE      core       in     low: 100 ps LSB, high: 200 ps LSB (static)
Q1..Q15    core       out    thermometer code, to the encoder's q[15:1]
rst_n      encoder    in     asynchronous reset, active low
code[3:0]  encoder    out    number of flip-flops that saw their element
                             switched when STOP rose
=========  =========  =====  ==============================================

4. Operating conditions
=======================

The figures of this datasheet were simulated under the conditions below.

===========================  ==========================================
Condition                    Value
===========================  ==========================================
Supply VDD                   1.7 to 1.9 V (1.8 V typical)
Temperature                  0 to 70 C (27 C typical)
Supply ramp at power-up      0 V to VDD in 1 us to 100 us (1 us and
                             100 us simulated, section 6)
RANGE                        static, 2 us settling after a change
START, STOP, RANGE drive     50 ohm source, 50 ps edges, 0 V to VDD
Q1..Q15 load                 2 fF each (encoder input gate)
Conversion rate              10 MS/s, the rate simulated
===========================  ==========================================

The corners are tt_027C_1v80 (typical), ss_000C_1v70 (slow devices with
high R and C) and ff_070C_1v90 (fast devices with low R and C).

5. Electrical characteristics
=============================

The runs behind the figures are the following. The commands and every
figure are kept in Runs behind the figures, sections 6 and 9.

===  ========================================================================
Run  Command and commit
===  ========================================================================
W    whole ``.ci/run`` on a clean clone at commit ea69157 (every row met)
L    ``signoff run signoff/tdc_line.toml`` in the same run (SIGNOFF PASS)
P    ``make power`` at commit 6fd855c (``signoff sim
     corners/offline.toml power``)
X    ``make crossings`` at commit bdd4be0
R    ``make recovery`` at commit 6fd855c (offline, extracted line, mirror
     and other blocks schematic)
===  ========================================================================

The table below gives the least, typical and greatest figure over the three
corners. The view says what was simulated. The converter benches take the
line and the mirror from their extractions and the other blocks from their
schematics with the estimated tap wires, written "extracted line and
mirror, other blocks schematic". signoff's own table writes these rows "met
on the schematic", since the flip-flops, the arm latch and the reference are
not drawn. A dash marks a corner that the run did not cover.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 6 11 22 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - View
     - Run
   * - LSB, RANGE low
     - 80.505
     - 94.948
     - 116.291
     - ps
     - 70 to 130
     - extracted line and mirror, other blocks schematic
     - W
   * - LSB, RANGE high
     - 161.783
     - 190.868
     - 230.117
     - ps
     - 140 to 260
     - extracted line and mirror, other blocks schematic
     - W
   * - LSB ratio, high over low
     - 1.9788
     - 2.0102
     - 2.0102
     -
     - 1.9 to 2.1
     - extracted line and mirror, other blocks schematic
     - W
   * - Worst DNL, RANGE low
     - \-
     - 0.0005
     - \-
     - LSB
     - 0.5 at typical
     - extracted line and mirror, other blocks schematic
     - W
   * - Worst DNL, RANGE high
     - \-
     - 0.0010
     - \-
     - LSB
     - 0.5 at typical
     - extracted line and mirror, other blocks schematic
     - W
   * - LSB change from 1.7 to 1.9 V, RANGE low / high
     - \-
     - 10.970 / 8.871
     - \-
     - %
     - 15 at typical
     - extracted line and mirror, other blocks schematic
     - W
   * - Wrong codes, both ranges, power-up slot included
     - 0
     - 0
     - 0
     -
     - 0
     - extracted line and mirror, other blocks schematic
     - W
   * - Wrong codes at 10 MS/s, RANGE low
     - \-
     - 0
     - \-
     -
     - 0 at typical
     - extracted line and mirror, other blocks schematic
     - W
   * - Supply power at 10 MS/s, RANGE low (by block in section 8)
     - \-
     - 244.34
     - \-
     - uW
     - 300 at typical
     - extracted line and mirror, other blocks schematic
     - W
   * - Bias settling after the end of the supply ramp (I_REF, VBNL and VBPL
       each within 1 % of its final value), worst of the 1 us and 100 us
       ramps and both ranges
     - 1.1797
     - 1.5679
     - 1.9880
     - us
     - 2
     - extracted line and mirror, reference schematic
     - W
   * - Reference loop gain peak, both ranges
     - \-
     - \-
     - 0.0930
     -
     - 0.5
     - schematic
     - W
   * - Reference loop phase margin, both ranges
     - 90.06
     - \-
     - \-
     - deg
     - 45
     - schematic
     - W
   * - Line bias loop phase margin, both ranges (the drawn line's VBPL loop
       is below 45 deg, section 9)
     - 55.06
     - 58.97
     - 61.17
     - deg
     - 45
     - line bias schematic with the line's load, not the drawn line
     - W
   * - Mean element delay, RANGE low
     - 80.505
     - 94.948
     - 116.294
     - ps
     - 70 to 130
     - extracted line alone, with the tap wire estimate
     - L
   * - Mean element delay, RANGE high
     - 161.785
     - 190.863
     - 230.105
     - ps
     - 140 to 260
     - extracted line alone, with the tap wire estimate
     - L
   * - Model LSB, RANGE low
     - 80.505
     - 94.948
     - 116.291
     - ps
     -
     - model, from block runs of the line and the offset replica
     - W
   * - Model LSB, RANGE high
     - 161.783
     - 190.868
     - 230.117
     - ps
     -
     - model, from block runs of the line and the offset replica
     - W
   * - Model error against the bisected converter, RANGE low
     - 0.000
     - 0.000
     - 0.462
     - %
     - 3
     - model against extracted line and mirror, other blocks schematic
     - W
   * - Model error against the bisected converter, RANGE high
     - 0.000
     - 0.462
     - 0.462
     - %
     - 3
     - model against extracted line and mirror, other blocks schematic
     - W
   * - Encoder setup and hold slack, slow and fast standard-cell corners
     - \-
     - 0.7305 / 5.539
     - \-
     - ns
     - 0
     - routed encoder, 5 % derate
     - W

The bisection of the converter's first and last code edges resolves the
model's error to about 0.46 %: its brackets put the transistors' LSB within
94.508 to 95.389 ps at typical (RANGE low), and bound the error at 0.92 %
at every corner and range (run W). The model's LSB equals the linearity
bench's, since both take the same line and replica runs.

The LSB is shortest at ff_070C_1v90 and longest at ss_000C_1v70 on both
ranges. The plots below are drawn by doc/plots.py (make plots) from the
whole run named on each, with the line and the mirror extracted and the
other blocks schematic.

.. image:: lsb_corners.png
   :alt: LSB on both ranges at the three corners with the limits shaded

The transfer characteristic at tt_027C_1v80 is drawn from the code edges of
the linearity bench. Each edge is a tap crossing plus the time offset of its
flip-flop, taken from START to STOP at half the supply. The first code edge
lies 147 ps after START on RANGE low and 307 ps on RANGE high (run W,
extracted line and mirror, other blocks schematic), since the sampling
delay from START is part of every code and is not trimmed.

.. image:: transfer.png
   :alt: code against the START to STOP interval on both ranges

The DNL of each code at typical, and over the mismatch seeds at
ss_000C_1v70 (section 7), is plotted below.

.. image:: dnl.png
   :alt: DNL per code at typical and over the mismatch seeds

At the corner crossings (run X, extracted line and mirror, other blocks
schematic) the LSB is 101.81 / 211.44 ps with fast devices and high R and C
at 70 C and 1.7 V, and 104.15 / 188.72 ps with slow devices and low R and C
at 0 C and 1.7 V. The range ratio there is 2.0768 and 1.812, the second
outside 1.9 to 2.1. Run X covers only these two crossings (section 9).

6. Timing
=========

One conversion runs as listed below. The times are those of the convert and
rate benches at 10 MS/s.

=====================  ====================================================
Time                   Event
=====================  ====================================================
0                      START rises, the arm latch sets and the edge enters
                       the line
0 to 3.60 ns           STOP rises. The last code edge lies 1.48 ns (RANGE
                       low) and 2.98 ns (RANGE high) after START at
                       typical, and 1.82 and 3.60 ns at ss (run W). A later
                       STOP reads 15.
STOP + 0.3 ns          flip-flops resolved at ss, 0 C, 1.7 V, except within
                       about 3 ps (RANGE low) and 6 ps (RANGE high) of a
                       flip point, where they take up to about 1 ns (design
                       note on the double-tail flip-flop, schematic)
STOP + 5 ns            STOP falls, the code is registered, the arm latch
                       clears and the line resets
100 ns                 next START
=====================  ====================================================

The timing rules below must hold for a valid code.

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Parameter
     - Min
     - Reason
     - Shown by
   * - STOP high time
     - 5 ns
     - The flip-flops must have decided, and the encoder's count settled,
       before STOP falls and registers the code.
     - convert bench, 5 ns STOP at the three corners, 0 wrong codes (run
       W); design note on the stalled decision (1 ns at most near the flip
       point, schematic)
   * - START high time
     - 2 ns
     - The arm latch turns the edge of START into a set pulse of about
       200 ps, so START may fall before STOP rises.
     - convert bench slot 32, a 2 ns START (run W)
   * - Recovery, STOP falling edge to the next START
     - 20 ns
     - The arm latch clears, and the line must run back to rest before
       the next START, or upper taps still high read as ones.
     - recovery bench (run R): the shortest gap after which every
       conversion read its code was 10 / 6 ns (RANGE low / high) at
       ss_000C_1v70, 6 / 4 ns at tt_027C_1v80 and 3 / 2 ns at
       ff_070C_1v90; at ss a 6 ns gap on RANGE low read code 9 for 7.
       The minimum keeps a factor of 2 over ss for slow dies, which
       were not run (section 9).
   * - Settling after a RANGE change
     - 2 us
     - The reference and the line bias settle on the new current.
     - convert bench, first RANGE high conversion 2 us after RANGE rises,
       0 wrong codes at the three corners (run W)
   * - Settling after the end of a 1 us to 100 us supply ramp
     - 2 us
     - The reference starts and the bias settles (band in section 5).
       RUN does not blank conversions in this time (section 1). A much
       faster ramp needs longer. The start-up bench does not simulate one,
       and a supply switched on within nanoseconds can give a wrong code on
       RANGE high at ss_000C_1v70 2 us after the ramp.
     - start-up bench, 1.988 us at most over the 1 us and 100 us ramps
       (run W)

A STOP that finds the line unarmed gives code 0, so a STOP before START
reads 0. A START with no STOP leaves the line armed, and the next STOP reads
code 15 and clears it (convert bench, slots 29 to 31, run W).

7. Spread between dies
======================

The LSB is untrimmed, so each die has its own. The 30 mismatch seeds at
ss_000C_1v70 of run W (extracted line and mirror, other blocks schematic)
spread as below, around the nominal 116.291 and 230.117 ps. Every seed's
line ran through TAP16 on both ranges, all 30 were monotonic with DNL within
0.8 LSB, which meets the mismatch row, and all 30 had both LSBs inside their
windows, which meets the project's row windows (29 of 30).

================================  =======================  ========  ==============  ===============
Figure over 30 seeds              Range                    Mean      Sigma           Outside window
================================  =======================  ========  ==============  ===============
LSB, RANGE low                    108.43 to 120.45 ps      115.2 ps  3.44 ps, 3.0 %  0 of 30
LSB, RANGE high                   185.84 to 239.32 ps      215.6 ps  15.1 ps, 7.0 %  0 of 30
LSB ratio                         1.714 to 2.015           1.870     0.080           20 of 30
Worst DNL, RANGE low              0.046 to 0.147 LSB
Worst DNL, RANGE high             0.089 to 0.397 LSB
Flip-flop offsets within a seed   1.29 to 4.31 ps (sigma)
================================  =======================  ========  ==============  ===============

Each replica of the line bias is an array of nine of the line's own
starving units, so its threshold error between dies, which moves every
element of the line together, is a third of a single unit's. The NMOS
array still takes the largest share of the spread (design note on the line
spread shares, section 9: 3.0 % on RANGE low and 8.6 % on RANGE high of an
RSS of 3.3 and 9.1 %, schematic, ss_000C_1v70), followed by the reference's
PMOS mirror and the line's own NMOS starving units.

The dies sit below the nominal die on RANGE high: the mean LSB_200 over the
seeds is 6.3 % under the nominal, against 0.9 % on RANGE low, so the mean
ratio is 1.870 and two thirds of the dies have a ratio under 1.9. The
range ratio row is judged on the nominal die at each corner and is met
there (section 5). The single-unit replica before it spread 16.7 % and
43.5 % over the same number of seeds, with 6 and 9 seeds outside the
windows (whole run at commit 00b40d2, the drawn line extracted, other
blocks schematic).

8. Power by block
=================

The supply power of each block at 10 MS/s on RANGE low, at tt_027C_1v80,
is given below (run P). The power bench repeats the wiring of tdc_core with
one supply a block and STOP 0.86 ns after every START, near mid-scale, and
averages over twenty conversions from 2.7 us, which read code 7 or 8. It
simulates the line from its extraction, and the mirror and the other blocks
from their schematics (corners/offline.toml keeps the mirror as a
schematic).

================  ===============================================  ==========  ======
Block             Contents                                         Power (uW)  Share
================  ===============================================  ==========  ======
Reference         reference with start-up and RUN                  54.04       22.3 %
Bias mirror       VBN and VBP diodes, range share                  18.26       7.6 %
Line              line bias and elements 0 to 17                   124.05      51.3 %
Arm latch         set and clear pulses, latch, output buffer       2.57        1.1 %
Bank              17 flip-flops, STOP buffer and clock fan-out     42.90       17.7 %
Total                                                              241.83      100 %
================  ===============================================  ==========  ======

The total lies 2.51 uW (1.0 %) below the 244.34 uW of the rate bench (run
W), whose STOPs step through the codes, so that its flip-flop outputs and
encoder inputs switch between conversions. The gap was not split further.
The reference's figure includes I_REF, which it sources into the VBN diode
of the mirror, so the mirror's own figure is the current of its VBP diode.
The line bias and the elements are one drawn block and are given together.

9. Limits of the design
=======================

The LSB is untrimmed. Its spread between dies (section 7) and the centring
of both ranges wait for the resistor trim code, and intervals longer than 15
LSB wait for the cyclic coarse counter. Until then an interval past the last
code edge reads 15.

The range ratio moves by 0.031 over the three corners (1.9788 to 2.0102, run W), so
the nominal die holds the 1.9 to 2.1 window by 0.079 or more. It leaves the
window at the crossing of slow devices with low R and C (1.812 at
ss_000C_1v70_rclow, run X), and under mismatch most dies' ratio lies under
1.9 (section 7). It also leaves the window, above 2.1, at the crossing of
fast devices with high R and C at 70 C and 1.9 V, which run X does not
cover (its fast crossing is at 1.7 V). No row of the specification is
judged at a crossing of devices and passives.

The loop bench opens the line bias loops on the schematic only (section 5).
On the drawn line the PMOS replica (VBPL) loop has less than 45 deg once
the layout parasitics are included. Start-up and RANGE changes settle on
the extracted line (start-up and convert benches, run W), and no row of the
specification sets this margin.

The line is sized for the estimated 15 um of wire from each tap and mid to
its flip-flop (1.5 fF). A tap node holds only a few fF of its own, so each
fF of wire there lengthens the LSB by about 15 %, and the layout of the bank
must keep to the estimate. The bank, the arm latch and the reference are
simulated from their schematics with estimated wire loads, and only the
line and the mirror are drawn.

The recovery after STOP falls was simulated at the three corners on the
nominal die only (run R), where it needs 10 ns at ss_000C_1v70 on RANGE
low. Under mismatch at ss_000C_1v70 the slowest of the 30 dies of run W
places its last code edge on RANGE high 3.75 ns after START (seed 10),
against 3.60 ns for the nominal die, so the 20 ns minimum of section 6
keeps a factor of 2 over the nominal figure and is not shown on those dies.

Power is simulated at typical on RANGE low only, and the supply sensitivity
at typical only.
