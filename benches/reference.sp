bias reference current, range ratio and headroom
* ============================================================================
* reference.sp    I_REF, range ratio, headroom and supply shift
* ============================================================================

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp

* ----------------------------------------------------------------------------
* Supply and range
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 0
RRNG  range_s range 50

* ----------------------------------------------------------------------------
* Reference and mirror
* ----------------------------------------------------------------------------
xref  vdd 0 range iref_out run tdc_reference
VIREF iref_out iref 0
xmir  vdd 0 range iref vbn vbp tdc_mirror

* ----------------------------------------------------------------------------
* Delay line as the load, held idle
* ----------------------------------------------------------------------------
RARM  arm 0 50
xline vdd 0 vbn vbp arm
+ mid_0 mid_1 mid_2 mid_3 mid_4 mid_5 mid_6 mid_7 mid_8 mid_9 mid_10 mid_11 mid_12 mid_13 mid_14 mid_15 mid_16
+ tap_0 tap_1 tap_2 tap_3 tap_4 tap_5 tap_6 tap_7 tap_8 tap_9 tap_10 tap_11 tap_12 tap_13 tap_14 tap_15 tap_16
+ tdc_line

.control
set num_threads=1
save viref#branch
let supply = @vdd[dc]

* ----------------------------------------------------------------------------
* Both ranges at the corner supply
* ----------------------------------------------------------------------------
foreach level 0 1
  let high = $level * $&supply
  alter vrng dc = $&high
  op
  let iref_ua = i(viref) * 1e6

  * a failed start-up leaves the loop at zero current
  if iref_ua lt 1
    echo "ERROR: reference did not start, I_REF = $&iref_ua uA"
    quit 1
  end

  let headroom_mn2_mv = (@m.xref.xcore.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xref.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let headroom_mp1_mv = (abs(@m.xref.xcore.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xcore.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_mp2_mv = (abs(@m.xref.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_mp3_mv = (abs(@m.xref.xcore.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xcore.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_mpbp_mv = (abs(@m.xmir.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  echo "headroom_mn2_mv = $&headroom_mn2_mv"
  echo "headroom_mp1_mv = $&headroom_mp1_mv"
  echo "headroom_mp2_mv = $&headroom_mp2_mv"
  echo "headroom_mp3_mv = $&headroom_mp3_mv"
  echo "headroom_mpbp_mv = $&headroom_mpbp_mv"

  if $level = 0
    set iref_low = $&iref_ua
    echo "iref_low_ua = $&iref_ua"
  else
    set iref_high = $&iref_ua
    echo "iref_high_ua = $&iref_ua"
  end
end

let iref_ratio = $iref_low / $iref_high
echo "iref_ratio = $&iref_ratio"

* ----------------------------------------------------------------------------
* Both ranges at 1.8 V
* ----------------------------------------------------------------------------
alter vdd dc = 1.8
foreach level 0 1
  let high = $level * 1.8
  alter vrng dc = $&high
  op
  if $level = 0
    let iref_shift_pct = 100 * ($iref_low / (i(viref) * 1e6) - 1)
  else
    let iref_shift_pct = 100 * ($iref_high / (i(viref) * 1e6) - 1)
  end
  echo "iref_shift_pct = $&iref_shift_pct"
end
.endc

.end
