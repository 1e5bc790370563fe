supply sensitivity of the LSB, both ranges
* ============================================================================
* supply.sp    LSB at 1.7, 1.8 and 1.9 V, both ranges
* ============================================================================
* The code edges are taken from the tap crossings alone. At the nominal
* corner every flip-flop has the same time offset, so it cancels in
* T15 - T1, and the LSB is exact to the clock skew of the bank.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 0
RRNG  range_s range 50
* one STOP pulse before START, as after power-up
VSTP  stop_s  0 PWL(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)
RSTP  stop_s  stop 50
VSTA  start_s 0 PULSE(0 {vdd} 3n 50p 50p 20n 100n)
RSTA  start_s start 50

* ----------------------------------------------------------------------------
* Converter, code outputs loaded as by the encoder
* ----------------------------------------------------------------------------
xcore vdd 0 start stop range
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tdc_core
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

* Every transient starts from a fresh operating point at its own supply,
* where the arm latch can settle either way. An armed line would still be
* resetting when START comes, so the latch starts cleared.
.ic v(xcore.xarm.armed)=0 v(xcore.xarm.clear)=1

* The reference and the replica loops of the line bias each have more than
* one operating point; these hints hold ngspice at the working ones (the
* reference near its typical-corner values, which scale with the supply).
.nodeset v(xcore.iref)={0.44*vdd} v(xcore.vbp)={vdd-0.75} v(xcore.run)={vdd}
.nodeset v(xcore.xref.pgate)={vdd-0.7} v(xcore.xref.ngate)={0.78*vdd} v(xcore.xref.xcore.vres)={0.37*vdd}
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xcore.xline.vbnl)=1.0 v(xcore.xline.vbpl)={vdd-1.1}

* KLU solves the extracted circuit's matrix several times faster than
* ngspice's default solver.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.tap1) v(xcore.mid1) v(xcore.tap2) v(xcore.mid2) v(xcore.tap3) v(xcore.mid3) v(xcore.tap4) v(xcore.mid4) v(xcore.tap5) v(xcore.mid5) v(xcore.tap6) v(xcore.mid6) v(xcore.tap7) v(xcore.mid7) v(xcore.tap8) v(xcore.mid8) v(xcore.tap9) v(xcore.mid9) v(xcore.tap10) v(xcore.mid10) v(xcore.tap11) v(xcore.mid11) v(xcore.tap12) v(xcore.mid12) v(xcore.tap13) v(xcore.mid13) v(xcore.tap14) v(xcore.mid14) v(xcore.tap15) v(xcore.mid15)

* one transient for each supply and range; a 5 ps ceiling on the step
* holds the tap crossings to about 0.05 ps of a 2 ps ceiling's
foreach supply 1.7 1.8 1.9
  foreach level 0 1
    alter vdd dc = $supply
    let high = $level * $supply
    alter vrng dc = $&high
    alter @vstp[pwl] = [ 0 0 0.5n 0 0.55n $supply 1.5n $supply 1.55n 0 ]
    alter @vsta[pulse] = [ 0 $supply 3n 50p 50p 20n 100n ]
    tran 5p 8n
    wrdata supply-{$supply}-{$level}.txt v(xcore.tap1) v(xcore.mid1) v(xcore.tap2) v(xcore.mid2) v(xcore.tap3) v(xcore.mid3) v(xcore.tap4) v(xcore.mid4) v(xcore.tap5) v(xcore.mid5) v(xcore.tap6) v(xcore.mid6) v(xcore.tap7) v(xcore.mid7) v(xcore.tap8) v(xcore.mid8) v(xcore.tap9) v(xcore.mid9) v(xcore.tap10) v(xcore.mid10) v(xcore.tap11) v(xcore.mid11) v(xcore.tap12) v(xcore.mid12) v(xcore.tap13) v(xcore.mid13) v(xcore.tap14) v(xcore.mid14) v(xcore.tap15) v(xcore.mid15)
    destroy all
  end
end
.endc
.end
