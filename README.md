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

RESULTS_TABLE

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
