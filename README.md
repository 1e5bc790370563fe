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
 START -->[arm latch]--> element 0 --> element 1 .. element 15 --> 16 --> 17
 STOP  --^  (clear)   ^ RUN                  | MID_k, TAP_k
                      |                      v
 STOP  -->[STOP buffer]--> 17 flip-flops (two dummies), TAP_k against MID_k
                      |                                  --> Q1..Q15
 STOP, rst_n ---------|--------------------------> [encoder] --> code[3:0]
                      |
 RANGE -->[reference, I_REF = V_GS(MN1)/R]-->[mirror, range share]
                                  --> VBN, VBP -->[replica line bias]--> line
```

| Block | File | Layout |
|---|---|---|
| Reference, threshold-referenced, start-up and power-on clear | cells/tdc_reference.sp, cells/tdc_reference_core.sp | |
| Bias mirror with the range share | cells/tdc_mirror.sp | layout/tdc_mirror.py |
| Replica line bias (two amplifiers) | cells/tdc_linebias.sp | layout/tdc_linebias.py |
| Arm latch | cells/tdc_arm.sp | |
| Delay element | cells/tdc_delay.sp | in layout/tdc_line.py |
| Delay line, line bias and elements 0 to 17 | cells/tdc_line.sp | layout/tdc_line.py |
| Double-tail sampling flip-flop | cells/tdc_saff.sp | |
| Bank of 17 flip-flops with STOP fan-out | cells/tdc_bank.sp | |
| Core with estimated wire loads | cells/tdc_core.sp | |
| Encoder | rtl/tdc_encoder.sv (rtl/tdc_encoder_cosim.sv wraps it for ngspice's d_cosim) | flow/run.py, the kit's stock OpenROAD flow |
| Real-number model of the converter | model/tdc_model.sv | |

## 2. Results

The table gives the specification's rows at the three corners. Run W is the
whole `.ci/run` on a clean clone of commit ea69157 (doc/runs.md, section
10), which took 22 min 12 s on 8 cores. Its converter benches simulate the drawn line and the drawn mirror from
their extractions and the flip-flops, the arm latch and the reference from
their schematics, with the estimated wires between the line and the bank,
which the view column writes "line and mirror extracted". signoff's own
table calls these rows "met on the schematic", since not every block is
drawn. Run L is `signoff run signoff/tdc_line.toml` in the same run, the
drawn line alone. A stretch row is printed and gates nothing.

| Row | Limit | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 | Status, view | Run |
|---|---|---|---|---|---|---|
| lsb_100 | 70 to 130 ps | 94.948 ps | 116.291 ps | 80.505 ps | met, line and mirror extracted | W |
| lsb_200 | 140 to 260 ps | 190.868 ps | 230.117 ps | 161.783 ps | met, line and mirror extracted | W |
| lsb_ratio | 1.9 to 2.1 | 2.0102 | 1.9788 | 2.0096 | met, line and mirror extracted | W |
| lsb_100_tight (stretch) | 85 to 115 ps | 94.948 ps | 116.291 ps | 80.505 ps | stretch, missed at ss and ff | W |
| lsb_200_tight (stretch) | 170 to 230 ps | 190.868 ps | 230.117 ps | 161.783 ps | stretch, missed at ss and ff | W |
| dnl_100, dnl_200 | at most 0.5 LSB, typical | 0.0005 / 0.0010 LSB | | | met, line and mirror extracted | W |
| mismatch | 29 of 30 seeds good | | 30 of 30 | | met, line and mirror extracted | W |
| windows (project's row) | 29 of 30 seeds with both LSBs in their windows | | 30 of 30 | | met, line and mirror extracted | W |
| supply_100, supply_200 | at most 15 %, typical | 10.970 / 8.871 % | | | met, line and mirror extracted | W |
| startup | at most 2 us after the end of a 1 us or 100 us supply ramp, I_REF, VBNL and VBPL within 1 % | 1.5679 us | 1.9880 us | 1.1797 us | met, line and mirror extracted | W |
| bias_loop, bias_margin | at most 0.5, at least 45 deg | 0.0792 / 90.40 deg | 0.0704 / 90.06 deg | 0.0930 / 91.19 deg | met, schematic | W |
| conversion | 0 wrong codes | 0 | 0 | 0 | met, line and mirror extracted | W |
| conversion_rate, power | 0 wrong codes, at most 300 uW, typical | 0, 244.34 uW | | | met, line and mirror extracted | W |
| model_100 | at most 3 % | 0.000 % | 0.462 % | 0.462 % | met, model against line and mirror extracted | W |
| model_200 | at most 3 % | 0.462 % | 0.000 % | 0.462 % | met, model against line and mirror extracted | W |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | met, RTL in Icarus | W |
| flow_setup, flow_hold, flow_route | at least 0 ns, 0 violations | 0.7305 ns, 5.539 ns, 0 | | | met, routed encoder at the kit's slow and fast corners | W |
| linebias_margin (project's row) | at least 45 deg | 58.97 deg | 61.17 deg | 55.06 deg | met on the line bias schematic with the line's load only, not for the drawn line (below) | W |
| line delay, drawn line alone | 70 to 130 ps / 140 to 260 ps | 94.948 / 190.863 ps | 116.294 / 230.105 ps | 80.505 / 161.785 ps | met, extracted | L |

The model's error is resolved to about 0.46 % by its bisection brackets,
which bound it at 0.92 % at most over the corners and ranges. Over the 30
mismatch seeds at ss_000C_1v70 the LSB spreads 3.0 % (RANGE low) and 7.0 %
(RANGE high) between dies, untrimmed, and every seed has both LSBs inside
their windows (datasheet, section 7). Start-up holds its row by 12 ns at
ss_000C_1v70 (design review, R23), and a much faster supply ramp can need
longer than 2 us (datasheet, section 6). On the drawn line the PMOS replica
(VBPL) loop of the line bias has less than 45 deg of phase margin, which the
loop bench does not measure (datasheet, section 9). The run ended in SIGNOFF
PASS for signoff/tdc.toml, signoff/tdc_line.toml and
signoff/tdc_mirror.toml. Only a `signoff run` that ends in SIGNOFF PASS is
signed off.

## 3. Use

The project needs ngspice, Icarus Verilog, Magic and Netgen (for signoff's
DRC, LVS and extraction), OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD and Yosys, Python 3 (NumPy, pytest, matplotlib and KLayout's
Python module, which both commands below install from PyPI), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every
figure against the specification's limits. Only a `signoff run` that ends
in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending.

The main job runs the whole converter with its encoder at the typical corner
and prints its codes and figures:

```
make
```

The tests of the measurement code, the model and the encoder's benches
build the encoder and run with:

```
make test
```

CI runs `.ci/run`, which calls `make test`, draws the layouts (`make
layout`, GDS in build/gds) and then runs `signoff run` whole on every
configuration in signoff/, and prints signoff/pending. Runs outside CI
(`make crossings`, `make edges`, `make power`, `make recovery`, `make
shares`) use corners/offline.toml. `make shares` steps each device group's
threshold on the schematic line and prints its share of the LSB spread
between dies (design note on the line spread shares). `make flow` runs the encoder's flow alone, `make
plots RUN=build/signoff/tdc COMMIT=...` draws the datasheet's plots from a
whole run, and `make pictures` redraws the layout pictures in doc/.
