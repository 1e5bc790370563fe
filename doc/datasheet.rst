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

The figures below are from the schematic with estimated wire loads. Each
names the run that made it. The locked limits are those of the
specification. Rows marked open are not met yet and stand in the project's
pending list.

Run A is the whole ``signoff run signoff/tdc.toml`` at commit b92ceb6.
Run B is ``signoff sim signoff/tdc.toml linearity --samples 30`` at commit
68d1add, whose linearity bench has the wider offset walk. Both are on the
schematic. The stretch rows lsb_100_tight (85 to 115 ps) and lsb_200_tight
(170 to 230 ps) read the same figures as lsb_100 and lsb_200. The model,
logic and flow rows are not built yet.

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
     - 102.46 ps
     - 132.74 ps
     - 82.61 ps
     - open
     - B
   * - lsb_200
     - 140 to 260 ps
     - 162.13 ps
     - 215.03 ps
     - 128.48 ps
     - open
     - B
   * - lsb_ratio
     - 1.9 to 2.1
     - 1.5824
     - 1.6200
     - 1.5553
     - open
     - B
   * - dnl_100
     - at most 0.5 LSB, typical
     - 0.0003 LSB
     -
     -
     - pass
     - B
   * - dnl_200
     - at most 0.5 LSB, typical
     - 0.0009 LSB
     -
     -
     - pass
     - B
   * - mismatch
     - share good at least 0.966, 30 seeds, slow
     -
     - 0.9 (27 of 30)
     -
     - open
     - B
   * - supply_100
     - at most 15 %, typical
     - 14.95 %
     -
     -
     - pass
     - A
   * - supply_200
     - at most 15 %, typical
     - 15.86 %
     -
     -
     - open
     - A
   * - startup
     - at most 2 us
     - 0.0049 us
     - 0 us
     - 0.0049 us
     - pass
     - A
   * - bias_loop
     - at most 0.5, low / high
     - 0.0792 / 0.0783
     - 0.0704 / 0.0699
     - 0.0930 / 0.0930
     - pass
     - A
   * - bias_margin
     - at least 45 deg, low / high
     - 90.72 / 90.40
     - 90.85 / 90.06
     - 91.28 / 91.19
     - pass
     - A
   * - conversion
     - 0 wrong codes
     - 0
     - 0
     - 0
     - pass
     - A
   * - conversion_rate
     - 0 wrong codes at 10 MS/s, typical
     - 0
     -
     -
     - pass
     - A
   * - power
     - at most 300 uW at 10 MS/s, typical
     - 186.35 uW
     -
     -
     - pass
     - A
