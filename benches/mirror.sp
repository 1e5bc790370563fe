mirror copy gain on both ranges
* ============================================================================
* mirror.sp    bias mirror copy gain on both ranges
* ============================================================================

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_reference_core.sp

* ----------------------------------------------------------------------------
* Supply and range
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 0
RRNG  range_s range 50

* ----------------------------------------------------------------------------
* Reference into the mirror
* ----------------------------------------------------------------------------
* The mirror's VDD pin feeds only the VBP diode, so its current is the copy.
xref  vdd 0 range iref_out run tdc_reference
VIREF iref_out iref 0
VCOPY vdd vdd_m 0
xmir  vdd_m 0 range iref vbn vbp tdc_mirror

.control
set num_threads=1
save viref#branch vcopy#branch
let supply = @vdd[dc]

* Unit counts of tdc_mirror, for the ideal copy gain on each range. A fine
* unit of five in series carries 0.187 of a unit at tt rather than a fifth,
* because of the body effect on its upper devices, so the four count as 0.75.
set fixed    = 16
set switched = 10.75
set copies   = 16

* ----------------------------------------------------------------------------
* Both ranges at the corner supply
* ----------------------------------------------------------------------------
foreach level 0 1
  let high = $level * $&supply
  alter vrng dc = $&high
  op
  let iref_ua = i(viref) * 1e6
  let copy_ua = i(vcopy) * 1e6

  * a failed start-up leaves the loop at zero current
  if iref_ua lt 1
    echo "ERROR: reference did not start, I_REF = $&iref_ua uA"
    quit 1
  end

  let gain = copy_ua / iref_ua
  let gain_ideal = $copies / ($fixed + $level * $switched)
  let copy_error_pct = 100 * (gain / gain_ideal - 1)
  echo "iref_ua = $&iref_ua"
  echo "copy_ua = $&copy_ua"
  echo "copy_error_pct = $&copy_error_pct"
  if $level = 0
    set copy_low = $&copy_ua
  else
    let range_ratio = $copy_low / copy_ua
    echo "range_ratio = $&range_ratio"
  end
end
.endc

.end
