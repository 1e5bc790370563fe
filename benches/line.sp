delay line alone, element delay on both ranges
* ============================================================================
* line.sp    mean element delay of the drawn line, both ranges
* ============================================================================
* The line is the only listed cell of its configuration, so it runs from its
* extraction. Reference, mirror, arm latch and bank are their schematics,
* with the estimated wires between line and bank.

.include $ROOT/cells/tdc_reference_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_mirror.sp
.include $ROOT/cells/tdc_arm.sp
.include $ROOT/cells/tdc_saff.sp
.include $ROOT/cells/tdc_bank.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_core.sp

.param range = 0

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD    vdd     0 {vdd}
VSTART start_s 0 PULSE(0 {vdd} 0.2n 50p 50p 100n 200n)
RSTART start_s start 50
VSTOP  stop_s  0 0
RSTOP  stop_s  stop 50
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 50

* ----------------------------------------------------------------------------
* Bias, arm latch, line and its flip-flop load
* ----------------------------------------------------------------------------
xref  vdd 0 range iref run tdc_reference
xmir  vdd 0 range iref vbn vbp tdc_mirror
xarm  vdd 0 start stop run arm tdc_arm
xline vdd 0 vbn vbp arm
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_line
xbank vdd 0 stop
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ tdc_bank

* The wires from the line to the bank, which the line does not draw, as
* tdc_core carries them. A tap node holds only a few fF of its own, so these
* lengthen the element delay by about a fifth.
xwires 0
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_tap_wires

* The arm latch powers up in either state; start it cleared.
.ic v(xarm.armed)=0 v(xarm.clear)=1

* The replica loops of the line bias give the operating point more than
* one answer; these hints hold it at the working one. They name the line's
* own nets, which the schematic and the extraction both have.
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xline.vbnl)=1.0 v(xline.vbpl)={vdd-1.1}

.control
set num_threads=1
save tap1 mid1 tap15 mid15
foreach level 0 1
  alterparam range=$level
  reset

  * line current, the mirror's NMOS copy into the VBP diode
  op
  let copy_ua = 0
  foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16
    let copy_ua = copy_ua + @m.xmir.xmn2_{$unit}.msky130_fd_pr__nfet_01v8[id] * 1e6
  end
  set copy_text = $&copy_ua

  tran 5p 8n
  let t_first = -1
  let t_last = -1
  let first = v(tap1) - v(mid1)
  let last = v(tap15) - v(mid15)
  meas tran t_first when first=0 rise=1 from=0.2n
  meas tran t_last when last=0 rise=1 from=0.2n
  if t_first lt 0 or t_last le t_first
    echo "ERROR: the line did not run (TAP1 $&t_first s, TAP15 $&t_last s)"
    quit 1
  end
  let delay_ps = (t_last - t_first) / 14 * 1e12
  if $level = 0
    echo "delay_100_ps = $&delay_ps"
    echo "delay_100_ps = $&delay_ps" > line_figures.txt
    echo "copy_100_ua = $copy_text" >> line_figures.txt
  else
    echo "delay_200_ps = $&delay_ps"
    echo "delay_200_ps = $&delay_ps" >> line_figures.txt
    echo "copy_200_ua = $copy_text" >> line_figures.txt
  end
end
.endc
.end
