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
| Encoder | rtl/tdc_encoder.sv (rtl/tdc_encoder_cosim.sv wraps it for ngspice's d_cosim) | |

## 2. Results

The table gives the specification's rows with the run behind each figure,
as listed in doc/runs.md, section 4. Run Y is the whole `.ci/run` on a clean
clone of commit ea70bc2 (28 min 0 s, SIGNOFF OPEN), repeated at commit
840364f and 870715b with the same figures (41 min 42 s and 38 min 1 s:
every bench took about 1.5 times as long on that session's machine;
doc/runs.md, section 4), where the converter's
benches simulate the drawn line and the drawn mirror from their
extractions, with the estimated wires between the line and the bank and the
other blocks' schematics. Run L is `signoff run signoff/tdc_line.toml` in
the same run, the drawn line alone, extracted. Rows marked open stand in
signoff/pending with their reason. A stretch row is printed and gates
nothing.

| Row | Limit | tt_027C_1v80 | ss_000C_1v70 | ff_070C_1v90 | Status | Run |
|---|---|---|---|---|---|---|
| lsb_100 | 70 to 130 ps | 94.933 ps | 114.645 ps | 83.542 ps | met, extracted | Y |
| lsb_200 | 140 to 260 ps | 187.837 ps | 219.099 ps | 175.043 ps | met, extracted | Y |
| lsb_ratio | 1.9 to 2.1 | 1.9786 | 1.9111 | 2.0953 | met, extracted (0.011 and 0.005 inside at ss and ff) | Y |
| lsb_100_tight (stretch) | 85 to 115 ps | 94.933 ps | 114.645 ps | 83.542 ps | stretch, missed at ff | Y |
| lsb_200_tight (stretch) | 170 to 230 ps | 187.837 ps | 219.099 ps | 175.043 ps | stretch | Y |
| dnl_100, dnl_200 | at most 0.5 LSB, typical | 0.0007 / 0.0011 LSB | | | met, extracted | Y |
| conversion | 0 wrong codes | 0 | 0 | 0 | met, extracted | Y |
| conversion_rate, power | 0 wrong codes, at most 300 uW, typical | 0, 262.66 uW | | | met, extracted | Y |
| line delay, drawn line alone | 70 to 130 ps / 140 to 260 ps | 94.906 / 187.542 ps | 114.648 / 219.085 ps | 83.551 / 175.055 ps | met, extracted | L |

The rows supply, startup, bias_loop, bias_margin and linebias_margin are
given with their runs in doc/runs.md, section 4. The mismatch row is met: 30
of 30 seeds at ss_000C_1v70 monotonic on both ranges, worst DNL 0.191 /
0.524 LSB (run Y). The model, logic and flow rows are not built yet
and stand in signoff/pending. Only a `signoff run` that ends in SIGNOFF
PASS is signed off; the converter stands at SIGNOFF OPEN.

## 3. Use

The project needs ngspice, Icarus Verilog, Magic and Netgen (for signoff's
DRC, LVS and extraction), Python 3 with NumPy, pytest and KLayout's Python
module, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that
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

CI runs `.ci/run`, which calls `make test`, draws the layouts (`make
layout`, GDS in build/gds) and then runs `signoff run` whole on every
configuration in signoff/, and prints signoff/pending. Runs outside CI
(`make crossings`, `make edges`) use corners/offline.toml, and `make
pictures` redraws the layout pictures in doc/.
