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
with the supply. RANGE high puts a second res_high_po unit in series with R
and adds 4 switched units to the mirror's 16-unit VBN diode, so the line
current falls by about 2.55 and the LSB doubles. On the rising edge of STOP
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

The table below gives the specification's rows. Run N is ``signoff sim
... linearity --samples 0`` at each corner with the cells of commit 0512b09
and the mirror's schematic; run S is the supply bench at commit 017a0d4;
run L is ``signoff run signoff/tdc_line.toml`` at commit ee33817, the drawn
line alone, extracted. Runs N and S are on the schematic with estimated
wire loads. doc/runs.md holds every run with its figures. Rows marked open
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
     - 101.21 ps
     - 120.34 ps
     - 90.188 ps
     - met
     - N
   * - lsb_200
     - 140 to 260 ps
     - 205.14 ps
     - 237.63 ps
     - 198.12 ps
     - met
     - N
   * - lsb_ratio
     - 1.9 to 2.1
     - 2.0268
     - 1.9747
     - 2.1967
     - open at ff
     - N
   * - dnl_100 / dnl_200
     - at most 0.5 LSB, typical
     - 0.0071 / 0.0149 LSB
     -
     -
     - met
     - N
   * - supply_100 / supply_200
     - at most 15 %, typical
     - 8.468 / 5.589 %
     -
     -
     - met
     - S
   * - mean element delay, drawn line, RANGE low / high
     - 70 to 130 / 140 to 260 ps
     - 99.863 / 198.626 ps
     - 118.841 / 232.693 ps
     - 88.837 / 190.842 ps
     - met, extracted
     - L

The start-up, loop, conversion, rate and power rows are given with the whole
run in doc/runs.md.

5. Spread between dies
======================

The LSB is untrimmed. Over the 19 mismatch seeds at ss_000C_1v70 that
finished in the whole .ci/run at commit d3aeac2 (schematic, read by the
post script of commit 9823481), LSB_100 ran from 101.8 to 280.5 ps (mean
133.0 ps, sigma 54.8 ps, about 41 %) and LSB_200 from 164.4 to 866.8 ps,
around the nominal 120.3 and 237.6 ps. The 18 seeds that gave figures were
monotonic with a worst DNL of 0.30 LSB (RANGE low) and 0.50 LSB (RANGE
high); seed 19 gave none (section 6). The spread is set by the two replica
starving units of the line bias (nfet_01v8 W=0.42 L=0.15 and pfet_01v8
W=0.84 L=0.15), whose threshold error moves every element of the line
together. The mirror and line bias chain add 1.2 to 1.8 % and I_REF 2.1 to
2.5 % (reference bench, 20 seeds). The resistor trim
code, which follows later, is its remedy. The flip-flop offsets within one
seed spread by 2 to 3.3 ps (sigma).

6. Limits of the design
=======================

The LSB is untrimmed, and its spread between dies (section 5) waits for the
resistor trim code. The 200/100 ratio misses its 2.1 limit at ff_070C_1v90
(2.1967). The offset search of the linearity bench reaches 611 ps of launch
lead, which one slow seed on RANGE high exceeds. The converter's benches
simulate the drawn mirror from its extraction and the line from its
schematic; the line is extracted in its own configuration only.
