.. ===========================================================================
.. datasheet.rst    tdc converter datasheet
.. ===========================================================================

==========================================
tdc, 4-bit delay-line time-to-digital converter
==========================================

1. Description
==============

tdc measures the interval from a START edge to a STOP edge with a 100 ps LSB
over 15 codes, or a 200 ps LSB when RANGE is high. It is built for SKY130 at
1.7 to 1.9 V and 0 to 70 C, and serves the optical channel of a wrist-worn
health monitor, where START is the laser pulse and STOP the photodiode
comparator's output.

The rising edge of START sets an arm latch, whose output runs down a line of
delay elements. Each element is a non-inverting pair of current-starved
inverters. Their starving currents are set by a replica line bias: for each
polarity an amplifier makes a replica starving unit, its drain held at half
the supply, carry a mirrored copy of a threshold-referenced current,
I_REF = V_GS(MN1)/R. The element delay then follows R·C and moves little
with the supply. RANGE high puts a second res_high_po unit, 12 % longer, in
series with R and adds 4 switched units to the mirror's 16-unit VBN diode,
so the line current falls by 2.63 to 2.68 and the LSB doubles. On the rising edge of STOP
fifteen double-tail flip-flops each compare element k's output TAP_k with
its inner node MID_k, which cross once at the same common mode for every
element. The encoder counts the ones of the thermometer code, so a single
bubble moves the code by one LSB at most, and registers the count on the
falling edge of STOP. The falling edge of STOP also clears the arm latch and
lets the line reset. The reference's RUN output holds the arm latch cleared
until the reference has started, so the first conversion after power-up is
valid.

Element 0 drives element 1 with a starved ramp, and elements 16 and 17
follow element 15, so every element sees the same drive and load. Two dummy
flip-flops, clocked like the rest, sit on element 0's and element 16's
nodes. The delay line with its line bias and the bias mirror are drawn
(doc/tdc_line.png, doc/tdc_mirror.png).

The block diagram is shown below.

::

   START --> arm latch --> pre-element --> element 1 ... element 15 --> dummy
   STOP  --^ (clear)                          | MID_k, TAP_k
                                              v
   STOP  --> STOP buffer --> 15 flip-flops (TAP_k against MID_k) --> Q1..Q15
                                                                       |
   STOP, RST_N -------------------------------------> encoder --> CODE[3:0]

   RANGE --> reference (I_REF = V_GS/R) --> bias mirror --> VBN, VBP --> line

2. Ports
========

The analog macro (tdc_core) and the encoder (tdc_encoder) have the ports
below.

=========  =========  =====  ==============================================
Port       Block      Dir    Function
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
                             switched before STOP rose
=========  =========  =====  ==============================================

3. Operation
============

One conversion runs as listed below. The times are those of the convert and
rate benches at 10 MS/s.

=====================  ====================================================
Time                   Event
=====================  ====================================================
0                      START rises, the arm latch sets, the edge enters
                       the line
0 to 1.5 ns (RANGE     STOP rises, code k for an interval of k LSB plus
low), 3 ns (high)      the sampling delay
STOP + 0.3 ns          flip-flops resolved, Q1..Q15 valid at ss, 0 C,
                       1.7 V, except within about 3 ps (RANGE low) and
                       6 ps (RANGE high) of a flip-flop's flip point
                       (design note on the double-tail flip-flop,
                       schematic)
STOP + 5 ns            STOP falls, the code is registered, the arm latch
                       clears and the line resets
100 ns                 next START
=====================  ====================================================

The timing rules below must hold for a valid code.

=================================  ========  ==============================
Parameter                          Value     Reason
=================================  ========  ==============================
STOP high time                     5 ns min  the flip-flops resolve and the
                                             encoder's ones count settles
                                             before STOP falls
START high time                    any       the arm latch turns START's
                                             edge into a pulse
STOP after STOP falling edge       10 ns min the line resets in up to 9 ns
                                             at RANGE high
Conversion rate                    10 MS/s   rate bench
Settling after power-up or RANGE   2 us      startup bench
=================================  ========  ==============================

A STOP that finds the line unarmed gives code 0, so a STOP before START reads
0. A START with no STOP leaves the line armed, and the next STOP reads code
15 and clears it. The arm latch is held cleared until the reference runs, so
the first conversion after power-up is valid (convert bench, first slot).

The code edge k lies at the time at which TAP_k crosses MID_k, plus the time
that flip-flop k takes to sample. The sampling delay from START to the first
code edge is part of every code and is not trimmed.

4. Characteristics
==================

The table below gives the specification's rows. Run Y is the whole
``.ci/run`` on a clean clone of commit ea70bc2, repeated at commits
840364f and 870715b with the same figures, where the converter's
benches simulate the drawn line and the drawn mirror from their
extractions, with the estimated wires from the line to the bank and the
schematics of the other blocks. Run L is ``signoff run
signoff/tdc_line.toml`` in the same run, the drawn line alone, extracted.
doc/runs.md, section 4, holds every run with its figures. Rows marked open
stand in the project's pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_027C_1v80
     - ss_000C_1v70
     - ff_070C_1v90
     - Status
     - Run
   * - lsb_100
     - 70 to 130 ps
     - 94.933 ps
     - 114.645 ps
     - 83.542 ps
     - met, extracted
     - Y
   * - lsb_200
     - 140 to 260 ps
     - 187.837 ps
     - 219.099 ps
     - 175.043 ps
     - met, extracted
     - Y
   * - lsb_ratio
     - 1.9 to 2.1
     - 1.9786
     - 1.9111
     - 2.0953
     - met, extracted
     - Y
   * - dnl_100 / dnl_200
     - at most 0.5 LSB, typical
     - 0.0007 / 0.0011 LSB
     - 0.0007 / 0.0010 LSB
     - 0.0007 / 0.0011 LSB
     - met, extracted
     - Y
   * - supply_100 / supply_200
     - at most 15 %, typical
     - 9.928 / 5.931 %
     -
     -
     - met, extracted
     - Y
   * - startup (1 us ramp, worst of both ranges)
     - at most 2 us
     - 1.2467 us
     - 1.6886 us
     - 0.8787 us
     - met, extracted
     - Y
   * - linebias_margin (project's row)
     - at least 45 deg
     - 54.66 deg
     - 55.17 deg
     - 60.68 deg
     - met, line bias schematic with the line's load
     - Y
   * - conversion
     - 0 wrong codes
     - 0
     - 0
     - 0
     - met, extracted
     - Y
   * - conversion_rate / power at 10 MS/s
     - 0 wrong codes / at most 300 uW, typical
     - 0 / 262.66 uW
     -
     -
     - met, extracted
     - Y
   * - mean element delay, drawn line, RANGE low / high
     - 70 to 130 / 140 to 260 ps
     - 94.906 / 187.542 ps
     - 114.648 / 219.085 ps
     - 83.551 / 175.055 ps
     - met, extracted
     - L

At the corner crossings (``make crossings``, extracted line, mirror
schematic, commit ea70bc2) the LSB is 108.23 / 231.29 ps with fast devices
and high R and C at 70 C and 1.7 V, and 101.11 / 174.63 ps with slow
devices and low R and C at 0 C and 1.7 V; the ratio is 2.137 and 1.7271
there, outside 1.9 to 2.1.

5. Spread between dies
======================

The LSB is untrimmed. Over the 30 mismatch seeds at ss_000C_1v70 of run Y
(whole ``.ci/run`` at commit ea70bc2, drawn line and mirror extracted),
LSB_100 ran from 99.56 to 203.09 ps (mean 122.0 ps, sigma 20.4 ps, 17 %)
and LSB_200 from 142.47 to 709.96 ps (mean 252.6 ps, sigma 109.8 ps,
43 %), around the nominal 114.65 and 219.10 ps; the ratio between the
ranges ran from 1.43 to 3.50. All 30 seeds were monotonic on both ranges,
with a worst DNL of 0.191 LSB (RANGE low) and 0.524 LSB (RANGE high). The
same seeds in the whole run at commit f1db12c, whose linearity bench took
the line's crossings in one deck with the replica, gave sigma 16 % and
43 % and worst DNL 0.191 and 0.522 LSB. An
earlier draw of 30 seeds (``signoff sim signoff/tdc.toml linearity --corner
ss_000C_1v70 --samples 30`` at commit 0ba75f3, whose extraction orders the
devices differently, so that each seed is another die) gave LSB_100 sigma
10.5 % and LSB_200 sigma 27 %, worst DNL 0.173 and 0.346 LSB; the two
draws together show how far 30 seeds are from a settled sigma. The spread
is set by the two replica starving units of the line bias (nfet_01v8
W=0.42 L=0.15 and pfet_01v8 W=0.84 L=0.15), whose threshold error moves
every element of the line together, and more so on RANGE high, where the
units run at a lower overdrive. The mirror and line bias chain add 1.2 to
1.8 % and I_REF 2.1 to 2.5 % (reference bench, 20 seeds, commit 40a7a7a,
before the line current was raised). The flip-flop offsets within one seed
spread by 1.6 to 7.6 ps (sigma, run Y). The resistor trim code, which follows
later, is the remedy for the LSB.

6. Limits of the design
=======================

The LSB is untrimmed, and its spread between dies (section 5) waits for the
resistor trim code. The range ratio spreads over 0.184 of its 0.2 window
between ss and ff (1.9111 to 2.0953 in run Y), inside the limits by 0.011
and 0.005, and leaves the window at the corner crossings: the starved share
of the element delay moves from 0.55 to 0.66 over the corners. The line
is sized for the estimated 15 um of wire from each tap to
its flip-flop (1.5 fF); a tap node holds only a few fF of its own, so each
fF of wire there lengthens the LSB by about 15 %, and the bank's layout
must keep to the estimate. The bank, the arm latch and the reference are
simulated from their schematics with estimated wire loads; only the line
and the mirror are drawn.
