# tdc

tdc is a 4-bit delay-line time-to-digital converter for the optical channel
of a wrist-worn health monitor. It timestamps a photodiode comparator's STOP
edge against a laser START pulse with a 100 ps LSB over 15 codes, or 200 ps
with RANGE high, in SKY130 at 1.7 to 1.9 V and 0 to 70 C. The analog part is
hand-written SPICE on the kit's devices, and the encoder is synthesisable
SystemVerilog. The datasheet is doc/datasheet.rst, and the findings against
the plan are kept in doc/design_review.rst.

## 1. Block diagram

```
 START -->[arm latch]--> pre-element --> element 1 .. element 15 --> dummy
 STOP  --^  (clear)                         | MID_k, TAP_k
                                            v
 STOP  -->[STOP buffer]--> 15 flip-flops, TAP_k against MID_k --> Q1..Q15
                                                                    |
 STOP, rst_n ------------------------------------> [encoder] --> code[3:0]

 RANGE -->[reference, I_REF = V_GS(MN1)/R]-->[bias mirror]--> VBN, VBP --> line
```

| Block | File |
|---|---|
| Reference, threshold-referenced with start-up | cells/tdc_reference.sp, cells/tdc_reference_core.sp |
| Bias mirror | cells/tdc_mirror.sp |
| Line bias (starving gate drive) | cells/tdc_linebias.sp |
| Arm latch | cells/tdc_arm.sp |
| Delay element | cells/tdc_delay.sp |
| Delay line with pre-element and dummy | cells/tdc_line.sp |
| Sense-amplifier flip-flop | cells/tdc_saff.sp |
| Flip-flop bank with STOP fan-out | cells/tdc_bank.sp |
| Core with estimated wire loads | cells/tdc_core.sp |
| Encoder | rtl/tdc_encoder.sv (rtl/tdc_encoder_cosim.sv wraps it for ngspice's d_cosim) |

## 2. Results

Every figure comes from the schematic with estimated wire loads, not from a
layout: no block is drawn yet. Run A is the whole `signoff run
signoff/tdc.toml` at commit b92ceb6; run B is `signoff sim signoff/tdc.toml
linearity --samples 30` at commit 68d1add, the linearity bench as it now
stands (its offset walk was widened after run A; see the design note on the
offset walk). Cells and every other bench are the same in both commits. Rows
marked open stand in signoff/pending with their reason; a stretch row is
printed and gates nothing.

| Row | Limit | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 | Status | Run |
|---|---|---|---|---|---|---|
| lsb_100 | 70 to 130 ps | 102.46 ps | 132.74 ps | 82.61 ps | open | B |
| lsb_200 | 140 to 260 ps | 162.13 ps | 215.03 ps | 128.48 ps | open | B |
| lsb_ratio | 1.9 to 2.1 | 1.5824 | 1.6200 | 1.5553 | open | B |
| lsb_100_tight (stretch) | 85 to 115 ps | 102.46 ps | 132.74 ps | 82.61 ps | stretch | B |
| lsb_200_tight (stretch) | 170 to 230 ps | 162.13 ps | 215.03 ps | 128.48 ps | stretch | B |
| dnl_100 | at most 0.5 LSB, typical | 0.0003 LSB | | | pass | B |
| dnl_200 | at most 0.5 LSB, typical | 0.0009 LSB | | | pass | B |
| mismatch | share good at least 0.966 of 30 seeds, slow | | 0.9 (27 of 30; worst DNL 1.11 LSB) | | open | B |
| supply_100 | at most 15 %, typical | 14.95 % (110.80, 102.45, 95.48 ps at 1.7, 1.8, 1.9 V) | | | pass | A |
| supply_200 | at most 15 %, typical | 15.86 % (175.94, 161.88, 150.27 ps) | | | open | A |
| startup | at most 2 us, ramps of 1 and 100 us, both ranges | 0.0049 us (worst of four) | 0 us | 0.0049 us | pass | A |
| bias_loop | peak loop gain at most 0.5, RANGE low / high | 0.0792 / 0.0783 | 0.0704 / 0.0699 | 0.0930 / 0.0930 | pass | A |
| bias_margin | at least 45 deg, RANGE low / high | 90.72 / 90.40 | 90.85 / 90.06 | 91.28 / 91.19 | pass | A |
| conversion | 0 wrong codes, both ranges | 0 | 0 | 0 | pass | A |
| conversion_rate | 0 wrong codes at 10 MS/s, typical | 0 | | | pass | A |
| power | at most 300 uW at 10 MS/s, typical | 186.35 uW | | | pass | A |
| model_100, model_200 | model LSB within 3 % | not built | | | open | |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | | open | |
| flow_setup, flow_hold, flow_route | slack at least 0, 0 violations | not built | | | open | |

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The converter
stands at SIGNOFF OPEN: every failing item is in signoff/pending.

## 3. Use

The project needs ngspice, Icarus Verilog, Python 3 with NumPy and pytest,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
judges every figure against the specification's limits. Only a `signoff run`
that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

The main job runs the whole converter with its encoder at the typical corner
and prints its codes and figures:

```
make
```

The tests of the measurement code in tdc/ install pytest and NumPy from PyPI
where they are missing, build the encoder, and run with:

```
make test
```

CI runs `.ci/run`, which calls `make test` and then `signoff run` whole on
every configuration in signoff/, and prints signoff/pending.
