tdc linearity, part 1: tap crossings of the converter's line
* ============================================================================
* linearity_line.sp    the converter's line runs once on each range
* ============================================================================
* The first of the two decks of the linearity bench (benches/linearity.py
* runs them). The converter alone: STOP stays low, so the bank stays in
* reset while the line runs through once after START. Its tap crossings,
* with the flip-flop offsets of the second deck, give the code edges.

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp
.include $ROOT/cells/tdc_core.sp

.param range = 0

* KLU solves the extracted circuit's matrix several times faster than
* ngspice's default solver.
.options klu

* ============================================================================
* Converter
* ============================================================================
VDD    vdd     0 {vdd}
VSS    vss     0 0

VSTART start_s 0 PULSE(0 {vdd} 0.2n 50p 50p 100n 200n)
RSTART start_s start 50
VSTOP  stop_s  0 0
RSTOP  stop_s  stop 50
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 50

XCORE vdd vss start stop range
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc_core

* The arm latch has two stable states at the operating point. Start it
* cleared, as the power-on clear leaves it.
.ic v(xcore.xarm.armed)=0 v(xcore.xarm.clear)=1

* The reference and the replica loops of the line bias each have more than
* one operating point; these hints hold ngspice at the working ones (the
* reference near its typical-corner values, which scale with the supply).
.nodeset v(xcore.iref)={0.44*vdd} v(xcore.vbp)={vdd-0.75} v(xcore.run)={vdd}
.nodeset v(xcore.xref.pgate)={vdd-0.7} v(xcore.xref.ngate)={0.78*vdd} v(xcore.xref.xcore.vres)={0.37*vdd}
.nodeset v(xcore.xline.xb_drainn)={vdd/2} v(xcore.xline.xb_drainp)={vdd/2}
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xcore.xline.vbnl)=1.0 v(xcore.xline.vbpl)={vdd-1.1}

* ============================================================================
* Runs
* ============================================================================
* One transient a range, paused once TAP15 is high, which ends it after the
* last crossing (about 4.2 ns at slow on RANGE high, over 11 ns on some
* dies under mismatch). A 5 ps ceiling on the step holds the crossings to
* about 0.05 ps of a 2 ps ceiling's.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd start xcore.vbn xcore.vbp xcore.mid0 xcore.tap0 xcore.mid1 xcore.tap1 xcore.mid2 xcore.tap2 xcore.mid3 xcore.tap3 xcore.mid4 xcore.tap4 xcore.mid5 xcore.tap5 xcore.mid6 xcore.tap6 xcore.mid7 xcore.tap7 xcore.mid8 xcore.tap8 xcore.mid9 xcore.tap9 xcore.mid10 xcore.tap10 xcore.mid11 xcore.tap11 xcore.mid12 xcore.tap12 xcore.mid13 xcore.tap13 xcore.mid14 xcore.tap14 xcore.mid15 xcore.tap15 xcore.tap16

let supply = @vdd[dc]
let tap_high = 0.9 * supply
let level = 0
while level le 1
  alterparam range=$&level
  reset
  delete all
  stop when v(xcore.tap16) > $&tap_high
  tran 5p 30n
  if level eq 0
    wrdata line_low.dat start xcore.vbn xcore.vbp xcore.mid0 xcore.tap0 xcore.mid1 xcore.tap1 xcore.mid2 xcore.tap2 xcore.mid3 xcore.tap3 xcore.mid4 xcore.tap4 xcore.mid5 xcore.tap5 xcore.mid6 xcore.tap6 xcore.mid7 xcore.tap7 xcore.mid8 xcore.tap8 xcore.mid9 xcore.tap9 xcore.mid10 xcore.tap10 xcore.mid11 xcore.tap11 xcore.mid12 xcore.tap12 xcore.mid13 xcore.tap13 xcore.mid14 xcore.tap14 xcore.mid15 xcore.tap15 xcore.tap16
  else
    wrdata line_high.dat start xcore.vbn xcore.vbp xcore.mid0 xcore.tap0 xcore.mid1 xcore.tap1 xcore.mid2 xcore.tap2 xcore.mid3 xcore.tap3 xcore.mid4 xcore.tap4 xcore.mid5 xcore.tap5 xcore.mid6 xcore.tap6 xcore.mid7 xcore.tap7 xcore.mid8 xcore.tap8 xcore.mid9 xcore.tap9 xcore.mid10 xcore.tap10 xcore.mid11 xcore.tap11 xcore.mid12 xcore.tap12 xcore.mid13 xcore.tap13 xcore.mid14 xcore.tap14 xcore.mid15 xcore.tap15 xcore.tap16
  end
  let level = level + 1
end
.endc
.end
