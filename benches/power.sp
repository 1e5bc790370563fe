supply power of each block at 10 MS/s, RANGE low
* ============================================================================
* power.sp    supply power by block at 10 MS/s
* ============================================================================
* tdc_core_split below is tdc_core (cells/tdc_core.sp) with one supply pin
* for each block: the same instances, nets and estimated wires, the tap
* wires included. It repeats that wiring by hand, so it must be changed
* with tdc_core whenever a block, net or wire load there changes.
*
* Every conversion has STOP 0.86 ns after START, near mid-scale, and power
* is averaged over twenty of them long after the reference has settled, as
* in the rate bench. The code reads 7 or 8 from slot to slot at typical,
* since the default time step control moves the tap crossings by tens of
* picoseconds (design note on the edges bench's time steps).

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* ----------------------------------------------------------------------------
* Converter with split supplies
* ----------------------------------------------------------------------------
.subckt tdc_core_split VDD_REF VDD_MIRROR VDD_LINE VDD_ARM VDD_BANK VSS START STOP RANGE
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* bias
xref    VDD_REF    VSS RANGE iref run tdc_reference
xmirror VDD_MIRROR VSS RANGE iref vbn vbp tdc_mirror

* arm latch, line and bank
xarm  VDD_ARM VSS START STOP run arm tdc_arm

xline VDD_LINE VSS vbn vbp arm
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_line

xbank VDD_BANK VSS STOP
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ tdc_bank

* estimated wire loads
cw_iref  iref  VSS 1f
cw_vbn   vbn   VSS 25f
cw_vbp   vbp   VSS 25f
cw_arm   arm   VSS 3f
cw_run   run   VSS 3f
cw_start START VSS 5f
cw_stop  STOP  VSS 5f
cw_range RANGE VSS 3f

xwires VSS
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_tap_wires

cw_q1    Q1    VSS 2f
cw_q2    Q2    VSS 2f
cw_q3    Q3    VSS 2f
cw_q4    Q4    VSS 2f
cw_q5    Q5    VSS 2f
cw_q6    Q6    VSS 2f
cw_q7    Q7    VSS 2f
cw_q8    Q8    VSS 2f
cw_q9    Q9    VSS 2f
cw_q10   Q10   VSS 2f
cw_q11   Q11   VSS 2f
cw_q12   Q12   VSS 2f
cw_q13   Q13   VSS 2f
cw_q14   Q14   VSS 2f
cw_q15   Q15   VSS 2f

.ends tdc_core_split

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* START rises 1 ns into each 100 ns slot from t_first. The post script
* repeats these times.
.param t_first = 2u
.param slot    = 100n
.param d_stop  = 0.86n

* ----------------------------------------------------------------------------
* Supply, one ammeter a block
* ----------------------------------------------------------------------------
* Each ammeter has its positive node on the block's side, so that it reads
* negative while the block draws current, as VDD does.
*
* VDD feeds the ammeters through 1 mohm (0.15 uV drop). With a node joined to
* voltage sources alone, ngspice took about 35 Newton iterations a time
* step, and the first 300 ns ran 110 s against 9 s with the resistor.
VDD    vdd_s      0   {vdd}
RVDD   vdd_s      vdd 1m
VREF   vdd_ref    vdd 0
VMIRR  vdd_mirror vdd 0
VLINE  vdd_line   vdd 0
VARM   vdd_arm    vdd 0
VBANK  vdd_bank   vdd 0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
VRNG  range_s 0 0
RRNG  range_s range 50

VSTA  start_s 0 PULSE(0 {vdd} {t_first + 1n} 50p 50p 10n {slot})
RSTA  start_s start 50

* The first STOP clears the arm latch, which powers up in either state.
VSO0  so0    0   PWL(0.5n 0 0.55n {vdd} 5.55n {vdd} 5.6n 0)
VSO1  stop_s so0 PULSE(0 {vdd} {t_first + 1n + d_stop} 50p 50p 5n {slot})
RSTO  stop_s stop 50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
* Each flip-flop output carries the encoder's input gate (2 fF).
xcore vdd_ref vdd_mirror vdd_line vdd_arm vdd_bank 0 start stop range
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tdc_core_split
cq1  q1  0 2f
cq2  q2  0 2f
cq3  q3  0 2f
cq4  q4  0 2f
cq5  q5  0 2f
cq6  q6  0 2f
cq7  q7  0 2f
cq8  q8  0 2f
cq9  q9  0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f

* The reference and the replica loops of the line bias each have more than
* one operating point; these hints hold ngspice at the working ones, as in
* the rate bench.
.nodeset v(xcore.iref)={0.44*vdd} v(xcore.vbp)={vdd-0.75} v(xcore.run)={vdd}
.nodeset v(xcore.xref.pgate)={vdd-0.7} v(xcore.xref.ngate)={0.78*vdd} v(xcore.xref.xcore.vres)={0.37*vdd}
.nodeset v(xcore.xline.xb_drainn)={vdd/2} v(xcore.xline.xb_drainp)={vdd/2}
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xcore.xline.vbnl)=1.0 v(xcore.xline.vbpl)={vdd-1.1}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vref) i(vmirr) i(vline) i(varm) i(vbank) v(xcore.vbn)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Between conversions the step may grow to 5 ns; the sources' corners are
* breakpoints, so every edge is still stepped finely.
tran 1n 4.7u 0 5n

let bias_zero = -1
let bias_settled = -1
meas tran bias_zero find v(xcore.vbn) at=0
meas tran bias_settled find v(xcore.vbn) at=1.99u
echo "VBN at 0 s and at 1.99 us (V): $&bias_zero $&bias_settled"

wrdata power_waves.txt i(vdd) i(vref) i(vmirr) i(vline) i(varm) i(vbank)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
