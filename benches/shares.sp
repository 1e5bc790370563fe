line delay sensitivity to a threshold step on each device group, both ranges
* ============================================================================
* shares.sp    line delay sensitivity to each device group
* ============================================================================
* The circuit is that of line.sp. The steps reach the devices by their
* schematic names, so the bench runs with --schematic only. The parameter
* part picks one third of the cases (0 runs them all), so that three runs
* can share the work.

.include $ROOT/cells/tdc_reference_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_mirror.sp
.include $ROOT/cells/tdc_arm.sp
.include $ROOT/cells/tdc_saff.sp
.include $ROOT/cells/tdc_bank.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_core.sp

.param part = 0
.csparam part = {part}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD    vdd     0 {vdd}
VSTART start_s 0 PULSE(0 {vdd} 0.2n 50p 50p 100n 200n)
RSTART start_s start 50
VSTOP  stop_s  0 0
RSTOP  stop_s  stop 50
VRANGE range_s 0 0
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
xwires 0
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_tap_wires

.ic v(xarm.armed)=0 v(xarm.clear)=1
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xline.vbnl)=1.0 v(xline.vbpl)={vdd-1.1}

* ----------------------------------------------------------------------------
* Resistor steps
* ----------------------------------------------------------------------------
* Zero except in their own cases. A current I across a resistor that
* carries I_R acts, to first order, as a change of I/I_R in its value: the
* bench prints the half-supply node and the current in R (MN2's drain
* current), from which the steps are scaled.
IHALF  0               xline.xb.half   dc 0
IR1    xref.xcore.rmid xref.xcore.vres dc 0
IR2    0               xref.xcore.rmid dc 0

.control
set num_threads=1
save tap1 mid1 tap15 mid15 xline.xb.half @m.xref.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]

set nmos = msky130_fd_pr__nfet_01v8
set pmos = msky130_fd_pr__pfet_01v8
set nlvt = msky130_fd_pr__nfet_01v8_lvt
set plvt = msky130_fd_pr__pfet_01v8_lvt

* units of a replica array, three stacks of three
set array = ( 11 12 13 21 22 23 31 32 33 )

* ----------------------------------------------------------------------------
* Cases of each part
* ----------------------------------------------------------------------------
set cases = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 )
if part = 1
  set cases = ( 0 1 2 3 4 5 6 7 36 37 38 39 )
end
if part = 2
  set cases = ( 0 8 9 10 11 12 13 14 15 16 17 32 33 34 35 )
end
if part = 3
  set cases = ( 0 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
end

foreach case $cases

  * --------------------------------------------------------------------------
  * Devices and step of the case
  * --------------------------------------------------------------------------
  * step is the rise of |V_T| in mV, so a positive step weakens the devices.
  * A PMOS threshold is negative in BSIM4, so for polarity -1 delvto falls
  * by the step. amount is the resistor step's current in nA.
  set devs = ( )
  set step = 0
  set polarity = 1
  set source = ihalf
  set amount = 0

  * line bias replicas, feeds and divider
  if $case = 0
    set name = nominal
  end
  if $case = 1
    set name = replica_n
    set step = 5
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmnr{$unit}.{$nmos} )
    end
  end
  if $case = 2
    set name = replica_n_minus
    set step = -5
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmnr{$unit}.{$nmos} )
    end
  end
  if $case = 3
    set name = replica_p
    set step = 5
    set polarity = -1
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmpr{$unit}.{$pmos} )
    end
  end
  if $case = 4
    set name = replica_p_minus
    set step = -5
    set polarity = -1
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmpr{$unit}.{$pmos} )
    end
  end
  if $case = 5
    set name = replica_n_feed
    set step = 5
    set polarity = -1
    foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20
      set devs = ( $devs m.xline.xb.xmpf{$unit}.{$plvt} )
    end
  end
  if $case = 6
    set name = replica_p_feed
    set step = 5
    foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18
      set devs = ( $devs m.xline.xb.xmnf{$unit}.{$nmos} )
    end
    foreach unit 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
      set devs = ( $devs m.xline.xb.xmnf{$unit}.{$nmos} )
    end
  end
  if $case = 7
    set name = divider
    set source = ihalf
    set amount = 20
  end

  * VBNL amplifier
  if $case = 8
    set name = amp_n_input_a
    set step = 5
    set polarity = -1
    set devs = ( m.xline.xb.xmpia.{$plvt} )
  end
  if $case = 9
    set name = amp_n_input_b
    set step = 5
    set polarity = -1
    set devs = ( m.xline.xb.xmpib.{$plvt} )
  end
  if $case = 10
    set name = amp_n_load_a
    set step = 5
    set devs = ( m.xline.xb.xmnla.{$nmos} )
  end
  if $case = 11
    set name = amp_n_load_b
    set step = 5
    set devs = ( m.xline.xb.xmnlb.{$nmos} )
  end
  if $case = 12
    set name = amp_n_tail
    set step = 5
    set polarity = -1
    foreach unit 1 2 3 4 5
      set devs = ( $devs m.xline.xb.xmpt{$unit}.{$plvt} )
    end
  end

  * VBPL amplifier
  if $case = 13
    set name = amp_p_input_a
    set step = 5
    set devs = ( m.xline.xb.xmnia.{$nlvt} )
  end
  if $case = 14
    set name = amp_p_input_b
    set step = 5
    set devs = ( m.xline.xb.xmnib.{$nlvt} )
  end
  if $case = 15
    set name = amp_p_load_a
    set step = 5
    set polarity = -1
    set devs = ( m.xline.xb.xmpla.{$pmos} )
  end
  if $case = 16
    set name = amp_p_load_b
    set step = 5
    set polarity = -1
    set devs = ( m.xline.xb.xmplb.{$pmos} )
  end
  if $case = 17
    set name = amp_p_tail
    set step = 5
    foreach unit 1 2 3 4 5 6 7 8 9 10
      set devs = ( $devs m.xline.xb.xmnt{$unit}.{$nmos} )
    end
  end

  * bias mirror
  if $case = 18
    set name = mirror_vbn
    set step = 5
    foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16
      set devs = ( $devs m.xmir.xmn1_{$unit}.{$nmos} )
    end
  end
  if $case = 19
    set name = mirror_share
    set step = 5
    foreach unit 17 18 19 20 21 22 23 24 25 26
      set devs = ( $devs m.xmir.xmn1_{$unit}.{$nmos} )
    end
  end
  if $case = 20
    set name = mirror_copy
    set step = 5
    foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16
      set devs = ( $devs m.xmir.xmn2_{$unit}.{$nmos} )
    end
  end
  if $case = 21
    set name = mirror_vbp
    set step = 5
    set polarity = -1
    foreach unit 01 02 03 04 05 06 07 08
      set devs = ( $devs m.xmir.xmp1_{$unit}.{$plvt} )
    end
  end

  * reference
  if $case = 22
    set name = ref_mn1
    set step = 5
    foreach unit a b c d e f g h i j k l m
      set devs = ( $devs m.xref.xcore.xmn1{$unit}.{$nmos} )
    end
  end
  if $case = 23
    set name = ref_mn1_share
    set step = 5
    foreach unit n o p
      set devs = ( $devs m.xref.xcore.xmn1{$unit}.{$nmos} )
    end
  end
  if $case = 24
    set name = ref_mn2
    set step = 5
    set devs = ( m.xref.xcore.xmn2.{$nmos} )
  end
  if $case = 25
    set name = ref_mp1
    set step = 5
    set polarity = -1
    set devs = ( m.xref.xcore.xmp1a.{$plvt} m.xref.xcore.xmp1b.{$plvt} )
  end
  if $case = 26
    set name = ref_mp2
    set step = 5
    set polarity = -1
    set devs = ( m.xref.xcore.xmp2a.{$plvt} m.xref.xcore.xmp2b.{$plvt} )
  end
  if $case = 27
    set name = ref_mp3
    set step = 5
    set polarity = -1
    set devs = ( m.xref.xcore.xmp3a.{$plvt} m.xref.xcore.xmp3b.{$plvt} )
  end
  if $case = 28
    set name = ref_r1
    set source = ir1
    set amount = 50
  end
  if $case = 29
    set name = ref_r2
    set source = ir2
    set amount = 50
  end

  * Line units of elements 2 to 15, whose delays make up TAP1 to TAP15.
  * Elements 0, 1, 16 and 17 only launch or load the measured span.
  if $case = 30
    set name = line_starve_n
    set step = 5
    foreach element 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach unit 0 1 2 3 4 5 6 7 8
        set devs = ( $devs m.xline.x{$element}.xmn1s{$unit}.{$nmos} )
      end
    end
  end
  if $case = 31
    set name = line_starve_p
    set step = 5
    set polarity = -1
    foreach element 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      foreach unit 0 1 2 3 4 5 6 7 8
        set devs = ( $devs m.xline.x{$element}.xmp2s{$unit}.{$pmos} )
      end
    end
  end
  if $case = 32
    set name = line_switch_n
    set step = 5
    foreach element 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set devs = ( $devs m.xline.x{$element}.xmn1.{$nmos} )
    end
  end
  if $case = 33
    set name = line_switch_p
    set step = 5
    set polarity = -1
    foreach element 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set devs = ( $devs m.xline.x{$element}.xmp2.{$pmos} )
    end
  end
  if $case = 34
    set name = line_reset_p
    set step = 5
    set polarity = -1
    foreach element 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set devs = ( $devs m.xline.x{$element}.xmp1.{$pmos} )
    end
  end
  if $case = 35
    set name = line_reset_n
    set step = 5
    foreach element 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      set devs = ( $devs m.xline.x{$element}.xmn2.{$nmos} )
    end
  end

  * One sigma of each replica array's mean threshold, either way, on all
  * nine units (55.45 and 16.50 mV of one unit over 3), to show how far the
  * small steps hold.
  if $case = 36
    set name = replica_n_wide
    set step = 18.48
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmnr{$unit}.{$nmos} )
    end
  end
  if $case = 37
    set name = replica_n_wide_minus
    set step = -18.48
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmnr{$unit}.{$nmos} )
    end
  end
  if $case = 38
    set name = replica_p_wide
    set step = 5.50
    set polarity = -1
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmpr{$unit}.{$pmos} )
    end
  end
  if $case = 39
    set name = replica_p_wide_minus
    set step = -5.50
    set polarity = -1
    foreach unit $array
      set devs = ( $devs m.xline.xb.xmpr{$unit}.{$pmos} )
    end
  end

  * --------------------------------------------------------------------------
  * Step on
  * --------------------------------------------------------------------------
  foreach dev $devs
    alter @{$dev}[delvto] = @{$dev}[delvto] + $polarity * $step * 1e-3
  end
  alter $source dc = $amount * 1e-9
  echo "{$name}_units = $#devs"
  echo "{$name}_step_mv = $step"
  echo "{$name}_current_na = $amount"

  * --------------------------------------------------------------------------
  * Both ranges
  * --------------------------------------------------------------------------
  foreach level 0 1
    alter vrange dc = $level * supply
    tran 5p 8n
    let t_first = -1
    let t_last = -1
    let first = v(tap1) - v(mid1)
    let last = v(tap15) - v(mid15)
    meas tran t_first when first=0 rise=1 from=0.2n
    meas tran t_last when last=0 rise=1 from=0.2n
    if t_first lt 0 or t_last le t_first
      echo "ERROR: the line did not run in case $name (TAP1 $&t_first s, TAP15 $&t_last s)"
      quit 1
    end
    let delay_ps = (t_last - t_first) / 14 * 1e12
    let half_mv = v(xline.xb.half)[0] * 1e3
    let resistor = @m.xref.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]
    let resistor_ua = resistor[0] * 1e6
    if $level = 0
      echo "{$name}_100_ps = $&delay_ps"
      echo "{$name}_100_half_mv = $&half_mv"
      echo "{$name}_100_resistor_ua = $&resistor_ua"
    else
      echo "{$name}_200_ps = $&delay_ps"
      echo "{$name}_200_half_mv = $&half_mv"
      echo "{$name}_200_resistor_ua = $&resistor_ua"
    end
    destroy all
  end

  * --------------------------------------------------------------------------
  * Step off
  * --------------------------------------------------------------------------
  foreach dev $devs
    alter @{$dev}[delvto] = @{$dev}[delvto] - $polarity * $step * 1e-3
  end
  alter $source dc = 0
end
.endc
.end
