tdc linearity, code edges from tap crossings and sampler offsets

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp
.include $ROOT/cells/tdc_core.sp

* ============================================================================
* Parameters
* ============================================================================
.param range = 0
.param tper  = 1.2n
.param thigh = 0.6n
.param tramp = 0.5n
.param tclk  = 0.28n
.param tstep = 20p

* ============================================================================
* Converter
* ============================================================================
VDD    vdd     0 {vdd}
VSS    vss     0 0

VSTART start_s 0 PULSE(0 {vdd} 0.2n 50p 50p 100n 200n)
RSTART start_s start 50
VSTOP  stop_s  0 0
RSTOP  stop_s  stop  50
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 50

XCORE vdd vss start stop range
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc_core

* The arm latch has two stable states at power-up. Start it cleared.
.ic v(xcore.xarm.armed)=0 v(xcore.xarm.clear)=1

* ============================================================================
* Sampler offset replica
* ============================================================================
* Every flip-flop of a second bank samples its own element, driven by a
* loaded pre-element and loaded by a next element as in the line. The clock
* period is tstep longer than the ramp period, so the clock walks through
* the crossing by tstep a period.
*
* The replica stays at RANGE low. Sampler offsets are a few ps against a
* 100 ps LSB, and the slower ramps of RANGE high scale only their small
* static part, so one set serves both ranges.
XRREF vdd vss vss irefr tdc_reference
XRMIR vdd vss irefr vbnr vbpr tdc_mirror
XRLB  vdd vss vbnr vbpr vbnlr vbplr tdc_linebias

VRAMP ramp_s 0 PULSE(0 {vdd} {tramp} 50p 50p {thigh} {tper})
RRAMP ramp_s ramp 50
VCLK  clk_s  0 PULSE(0 {vdd} {tclk} 50p 50p {thigh} {tper+tstep})
RCLK  clk_s  clk  50

XRP1  vdd vss vbnlr vbplr ramp      rpmid1  rptap1  tdc_delay
XRD1  vdd vss vss   rptap1  rpmid1  rdq1    rdqb1   tdc_saff
XRE1  vdd vss vbnlr vbplr rptap1  rmid1   rtap1   tdc_delay
XRL1  vdd vss vbnlr vbplr rtap1   rlmid1  rltap1  tdc_delay

XRP2  vdd vss vbnlr vbplr ramp      rpmid2  rptap2  tdc_delay
XRD2  vdd vss vss   rptap2  rpmid2  rdq2    rdqb2   tdc_saff
XRE2  vdd vss vbnlr vbplr rptap2  rmid2   rtap2   tdc_delay
XRL2  vdd vss vbnlr vbplr rtap2   rlmid2  rltap2  tdc_delay

XRP3  vdd vss vbnlr vbplr ramp      rpmid3  rptap3  tdc_delay
XRD3  vdd vss vss   rptap3  rpmid3  rdq3    rdqb3   tdc_saff
XRE3  vdd vss vbnlr vbplr rptap3  rmid3   rtap3   tdc_delay
XRL3  vdd vss vbnlr vbplr rtap3   rlmid3  rltap3  tdc_delay

XRP4  vdd vss vbnlr vbplr ramp      rpmid4  rptap4  tdc_delay
XRD4  vdd vss vss   rptap4  rpmid4  rdq4    rdqb4   tdc_saff
XRE4  vdd vss vbnlr vbplr rptap4  rmid4   rtap4   tdc_delay
XRL4  vdd vss vbnlr vbplr rtap4   rlmid4  rltap4  tdc_delay

XRP5  vdd vss vbnlr vbplr ramp      rpmid5  rptap5  tdc_delay
XRD5  vdd vss vss   rptap5  rpmid5  rdq5    rdqb5   tdc_saff
XRE5  vdd vss vbnlr vbplr rptap5  rmid5   rtap5   tdc_delay
XRL5  vdd vss vbnlr vbplr rtap5   rlmid5  rltap5  tdc_delay

XRP6  vdd vss vbnlr vbplr ramp      rpmid6  rptap6  tdc_delay
XRD6  vdd vss vss   rptap6  rpmid6  rdq6    rdqb6   tdc_saff
XRE6  vdd vss vbnlr vbplr rptap6  rmid6   rtap6   tdc_delay
XRL6  vdd vss vbnlr vbplr rtap6   rlmid6  rltap6  tdc_delay

XRP7  vdd vss vbnlr vbplr ramp      rpmid7  rptap7  tdc_delay
XRD7  vdd vss vss   rptap7  rpmid7  rdq7    rdqb7   tdc_saff
XRE7  vdd vss vbnlr vbplr rptap7  rmid7   rtap7   tdc_delay
XRL7  vdd vss vbnlr vbplr rtap7   rlmid7  rltap7  tdc_delay

XRP8  vdd vss vbnlr vbplr ramp      rpmid8  rptap8  tdc_delay
XRD8  vdd vss vss   rptap8  rpmid8  rdq8    rdqb8   tdc_saff
XRE8  vdd vss vbnlr vbplr rptap8  rmid8   rtap8   tdc_delay
XRL8  vdd vss vbnlr vbplr rtap8   rlmid8  rltap8  tdc_delay

XRP9  vdd vss vbnlr vbplr ramp      rpmid9  rptap9  tdc_delay
XRD9  vdd vss vss   rptap9  rpmid9  rdq9    rdqb9   tdc_saff
XRE9  vdd vss vbnlr vbplr rptap9  rmid9   rtap9   tdc_delay
XRL9  vdd vss vbnlr vbplr rtap9   rlmid9  rltap9  tdc_delay

XRP10 vdd vss vbnlr vbplr ramp      rpmid10 rptap10 tdc_delay
XRD10 vdd vss vss   rptap10 rpmid10 rdq10   rdqb10  tdc_saff
XRE10 vdd vss vbnlr vbplr rptap10 rmid10  rtap10  tdc_delay
XRL10 vdd vss vbnlr vbplr rtap10  rlmid10 rltap10 tdc_delay

XRP11 vdd vss vbnlr vbplr ramp      rpmid11 rptap11 tdc_delay
XRD11 vdd vss vss   rptap11 rpmid11 rdq11   rdqb11  tdc_saff
XRE11 vdd vss vbnlr vbplr rptap11 rmid11  rtap11  tdc_delay
XRL11 vdd vss vbnlr vbplr rtap11  rlmid11 rltap11 tdc_delay

XRP12 vdd vss vbnlr vbplr ramp      rpmid12 rptap12 tdc_delay
XRD12 vdd vss vss   rptap12 rpmid12 rdq12   rdqb12  tdc_saff
XRE12 vdd vss vbnlr vbplr rptap12 rmid12  rtap12  tdc_delay
XRL12 vdd vss vbnlr vbplr rtap12  rlmid12 rltap12 tdc_delay

XRP13 vdd vss vbnlr vbplr ramp      rpmid13 rptap13 tdc_delay
XRD13 vdd vss vss   rptap13 rpmid13 rdq13   rdqb13  tdc_saff
XRE13 vdd vss vbnlr vbplr rptap13 rmid13  rtap13  tdc_delay
XRL13 vdd vss vbnlr vbplr rtap13  rlmid13 rltap13 tdc_delay

XRP14 vdd vss vbnlr vbplr ramp      rpmid14 rptap14 tdc_delay
XRD14 vdd vss vss   rptap14 rpmid14 rdq14   rdqb14  tdc_saff
XRE14 vdd vss vbnlr vbplr rptap14 rmid14  rtap14  tdc_delay
XRL14 vdd vss vbnlr vbplr rtap14  rlmid14 rltap14 tdc_delay

XRP15 vdd vss vbnlr vbplr ramp      rpmid15 rptap15 tdc_delay
XRD15 vdd vss vss   rptap15 rpmid15 rdq15   rdqb15  tdc_saff
XRE15 vdd vss vbnlr vbplr rptap15 rmid15  rtap15  tdc_delay
XRL15 vdd vss vbnlr vbplr rtap15  rlmid15 rltap15 tdc_delay

XRB vdd vss clk
+ rmid1 rmid2 rmid3 rmid4 rmid5 rmid6 rmid7 rmid8 rmid9 rmid10 rmid11 rmid12 rmid13 rmid14 rmid15
+ rtap1 rtap2 rtap3 rtap4 rtap5 rtap6 rtap7 rtap8 rtap9 rtap10 rtap11 rtap12 rtap13 rtap14 rtap15
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 tdc_bank

* ============================================================================
* Runs
* ============================================================================
* The line runs at RANGE low while the replica clock walks 20 ps a period
* from 220 ps before the ramp edge, to find where the bank flips. The line
* then runs at RANGE high while the clock walks 3 ps a period over 51
* periods, 75 ps either side of that point: with mismatch at the slow corner
* a flip-flop's offset can lie more than 40 ps from the bank's median.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xcore.vbn xcore.vbp xcore.mid1 xcore.tap1 xcore.mid2 xcore.tap2 xcore.mid3 xcore.tap3 xcore.mid4 xcore.tap4 xcore.mid5 xcore.tap5 xcore.mid6 xcore.tap6 xcore.mid7 xcore.tap7 xcore.mid8 xcore.tap8 xcore.mid9 xcore.tap9 xcore.mid10 xcore.tap10 xcore.mid11 xcore.tap11 xcore.mid12 xcore.tap12 xcore.mid13 xcore.tap13 xcore.mid14 xcore.tap14 xcore.mid15 xcore.tap15 clk ramp rmid1 rtap1 rq1 rmid2 rtap2 rq2 rmid3 rtap3 rq3 rmid4 rtap4 rq4 rmid5 rtap5 rq5 rmid6 rtap6 rq6 rmid7 rtap7 rq7 rmid8 rtap8 rq8 rmid9 rtap9 rq9 rmid10 rtap10 rq10 rmid11 rtap11 rq11 rmid12 rtap12 rq12 rmid13 rtap13 rq13 rmid14 rtap14 rq14 rmid15 rtap15 rq15

* coarse walk, RANGE low
tran 5p 15.5n
wrdata line_low.dat xcore.vbn xcore.vbp xcore.mid1 xcore.tap1 xcore.mid2 xcore.tap2 xcore.mid3 xcore.tap3 xcore.mid4 xcore.tap4 xcore.mid5 xcore.tap5 xcore.mid6 xcore.tap6 xcore.mid7 xcore.tap7 xcore.mid8 xcore.tap8 xcore.mid9 xcore.tap9 xcore.mid10 xcore.tap10 xcore.mid11 xcore.tap11 xcore.mid12 xcore.tap12 xcore.mid13 xcore.tap13 xcore.mid14 xcore.tap14 xcore.mid15 xcore.tap15

let qsum = v(rq1)+v(rq2)+v(rq3)+v(rq4)+v(rq5)+v(rq6)+v(rq7)+v(rq8)+v(rq9)+v(rq10)+v(rq11)+v(rq12)+v(rq13)+v(rq14)+v(rq15)
let half = 7.5*v(vdd)[0]
let period = 0
let flip = -1
while period < 12
  let sample = 0.28n + period*(1.2n + 20p) + 0.55n
  meas tran qcount find qsum at=$&sample
  if flip < 0
    if qcount > half
      let flip = period
    end
  end
  let period = period + 1
end
if flip < 1
  echo "linearity: coarse walk found no flip (period $&flip)"
  quit 1
end
let fine = 0.28n + (flip - 0.5)*20p - 75p
echo "fine walk starts at $&fine s"

* fine walk, RANGE high
alterparam range=1
alterparam tclk=$&fine
alterparam tstep=3p
reset
tran 5p 63n
wrdata line_high.dat xcore.vbn xcore.vbp xcore.mid1 xcore.tap1 xcore.mid2 xcore.tap2 xcore.mid3 xcore.tap3 xcore.mid4 xcore.tap4 xcore.mid5 xcore.tap5 xcore.mid6 xcore.tap6 xcore.mid7 xcore.tap7 xcore.mid8 xcore.tap8 xcore.mid9 xcore.tap9 xcore.mid10 xcore.tap10 xcore.mid11 xcore.tap11 xcore.mid12 xcore.tap12 xcore.mid13 xcore.tap13 xcore.mid14 xcore.tap14 xcore.mid15 xcore.tap15
wrdata replica.dat clk ramp rmid1 rtap1 rq1 rmid2 rtap2 rq2 rmid3 rtap3 rq3 rmid4 rtap4 rq4 rmid5 rtap5 rq5 rmid6 rtap6 rq6 rmid7 rtap7 rq7 rmid8 rtap8 rq8 rmid9 rtap9 rq9 rmid10 rtap10 rq10 rmid11 rtap11 rq11 rmid12 rtap12 rq12 rmid13 rtap13 rq13 rmid14 rtap14 rq14 rmid15 rtap15 rq15
.endc
.end
