bias reference current, line current, range ratios and headroom
* ============================================================================
* reference.sp    I_REF, line current, range ratios and headroom
* ============================================================================

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_linebias.sp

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
* Line bias
* ----------------------------------------------------------------------------
* The bench reads the devices of the line bias, which the drawn line holds
* flat, so the line bias is simulated here from its own schematic. The line
* elements draw no DC current from VBNL and VBPL, so at the operating point
* they are left out.
xlb   vdd 0 vbn vbp vbnl vbpl tdc_linebias

* Hints for the line bias loops. Without them the operating point often
* fails to converge under mismatch and ngspice falls back to a transient
* one, which leaves I_REF unsettled.
.nodeset v(xlb.drainn)={vdd/2} v(xlb.drainp)={vdd/2}
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(vbnl)=1.0 v(vbpl)={vdd-1.1}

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

  * A transient operating point can end unsettled, with I_REF off its diode.
  * The list holds every VBN diode unit of tdc_mirror, and the top device of
  * each fine unit's stack.
  let diode_ua = 0
  foreach unit 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 f1_1 f2_1 f3_1 f4_1
    let diode_ua = diode_ua + @m.xmir.xmn1_{$unit}.msky130_fd_pr__nfet_01v8[id] * 1e6
  end
  if abs(diode_ua / iref_ua - 1) gt 1e-3
    echo "ERROR: I_REF $&iref_ua uA but the VBN diode carries $&diode_ua uA"
    quit 1
  end

  * reference and mirror
  let headroom_mn2_mv = (@m.xref.xcore.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xref.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let headroom_mp1_mv = (abs(@m.xref.xcore.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xcore.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_mp2_mv = (abs(@m.xref.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xcore.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_mp3_mv = (abs(@m.xref.xcore.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xcore.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_mpbp_mv = (abs(@m.xmir.xmp1_01.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmir.xmp1_01.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  let headroom_copy_mv = (abs(@m.xmir.xmn2_01.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmir.xmn2_01.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
  echo "headroom_mn2_mv = $&headroom_mn2_mv"
  echo "headroom_mp1_mv = $&headroom_mp1_mv"
  echo "headroom_mp2_mv = $&headroom_mp2_mv"
  echo "headroom_mp3_mv = $&headroom_mp3_mv"
  echo "headroom_mpbp_mv = $&headroom_mpbp_mv"
  echo "headroom_copy_mv = $&headroom_copy_mv"

  * line bias, least over feeds, replicas, tails, inputs and loads
  * Each replica counts by its drain-end unit. The units below it run in
  * triode, as the source end of one long channel would.
  let margin = vector(14)
  let margin[0] = abs(@m.xlb.xmpf01.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlb.xmpf01.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[1] = abs(@m.xlb.xmnr11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlb.xmnr11.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[2] = abs(@m.xlb.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlb.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[3] = abs(@m.xlb.xmpia.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlb.xmpia.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[4] = abs(@m.xlb.xmpib.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlb.xmpib.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[5] = abs(@m.xlb.xmnla.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlb.xmnla.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[6] = abs(@m.xlb.xmnlb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlb.xmnlb.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[7] = abs(@m.xlb.xmnf01.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlb.xmnf01.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[8] = abs(@m.xlb.xmpr11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlb.xmpr11.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[9] = abs(@m.xlb.xmnt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlb.xmnt1.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[10] = abs(@m.xlb.xmnia.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlb.xmnia.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[11] = abs(@m.xlb.xmnib.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlb.xmnib.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let margin[12] = abs(@m.xlb.xmpla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlb.xmpla.msky130_fd_pr__pfet_01v8[vdsat])
  let margin[13] = abs(@m.xlb.xmplb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlb.xmplb.msky130_fd_pr__pfet_01v8[vdsat])
  let headroom_linebias_mv = vecmin(margin) * 1e3
  echo "headroom_linebias_mv = $&headroom_linebias_mv"

  * line current, the replica array's drain current
  let line_n_ua = abs(@m.xlb.xmnr11.msky130_fd_pr__nfet_01v8[id] + @m.xlb.xmnr21.msky130_fd_pr__nfet_01v8[id] + @m.xlb.xmnr31.msky130_fd_pr__nfet_01v8[id]) * 1e6
  let line_p_ua = abs(@m.xlb.xmpr11.msky130_fd_pr__pfet_01v8[id] + @m.xlb.xmpr21.msky130_fd_pr__pfet_01v8[id] + @m.xlb.xmpr31.msky130_fd_pr__pfet_01v8[id]) * 1e6
  if $level = 0
    set iref_low = $&iref_ua
    set line_n_low = $&line_n_ua
    set line_p_low = $&line_p_ua
    echo "iref_low_ua = $&iref_ua"
    echo "line_n_low_ua = $&line_n_ua"
    echo "line_p_low_ua = $&line_p_ua"
  else
    set iref_high = $&iref_ua
    set line_n_high = $&line_n_ua
    set line_p_high = $&line_p_ua
    echo "iref_high_ua = $&iref_ua"
    echo "line_n_high_ua = $&line_n_ua"
    echo "line_p_high_ua = $&line_p_ua"
  end
end

* NMOS replica first, then PMOS
let iref_ratio = $iref_low / $iref_high
let line_n_ratio = $line_n_low / $line_n_high
let line_p_ratio = $line_p_low / $line_p_high
echo "iref_ratio = $&iref_ratio"
echo "line_ratio = $&line_n_ratio"
echo "line_ratio = $&line_p_ratio"

* ----------------------------------------------------------------------------
* Both ranges at 1.8 V
* ----------------------------------------------------------------------------
* Each shift is the corner supply's value over the value at 1.8 V.
alter vdd dc = 1.8
foreach level 0 1
  let high = $level * 1.8
  alter vrng dc = $&high
  op
  let line_n_ua = abs(@m.xlb.xmnr11.msky130_fd_pr__nfet_01v8[id] + @m.xlb.xmnr21.msky130_fd_pr__nfet_01v8[id] + @m.xlb.xmnr31.msky130_fd_pr__nfet_01v8[id]) * 1e6
  let line_p_ua = abs(@m.xlb.xmpr11.msky130_fd_pr__pfet_01v8[id] + @m.xlb.xmpr21.msky130_fd_pr__pfet_01v8[id] + @m.xlb.xmpr31.msky130_fd_pr__pfet_01v8[id]) * 1e6
  if $level = 0
    let iref_shift_pct = 100 * ($iref_low / (i(viref) * 1e6) - 1)
    let line_n_shift_pct = 100 * ($line_n_low / line_n_ua - 1)
    let line_p_shift_pct = 100 * ($line_p_low / line_p_ua - 1)
  else
    let iref_shift_pct = 100 * ($iref_high / (i(viref) * 1e6) - 1)
    let line_n_shift_pct = 100 * ($line_n_high / line_n_ua - 1)
    let line_p_shift_pct = 100 * ($line_p_high / line_p_ua - 1)
  end
  echo "iref_shift_pct = $&iref_shift_pct"
  echo "line_shift_pct = $&line_n_shift_pct"
  echo "line_shift_pct = $&line_p_shift_pct"
end
.endc

.end
