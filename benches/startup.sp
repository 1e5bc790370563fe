bias reference and line bias start-up from a supply ramp, both ranges
* ============================================================================
* startup.sp    I_REF and line bias settling after a supply ramp
* ============================================================================

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp

* ----------------------------------------------------------------------------
* Ramped supplies, one for each range
* ----------------------------------------------------------------------------
VSL   sup_l   0 PWL(0 0 {tramp} {vdd})
RSL   sup_l   vdd_l 1
VSH   sup_h   0 PWL(0 0 {tramp} {vdd})
RSH   sup_h   vdd_h 1
VTR   tramp   0 {tramp}
RTR   tramp   0 1meg

* ----------------------------------------------------------------------------
* RANGE low
* ----------------------------------------------------------------------------
RRL   range_l 0 50
xrefl vdd_l 0 range_l iout_l run_l tdc_reference
VIL   iout_l  iref_l 0
xmirl vdd_l 0 range_l iref_l vbn_l vbp_l tdc_mirror
RARML arm_l 0 50
xlinel vdd_l 0 vbn_l vbp_l arm_l
+ mid_l0 mid_l1 mid_l2 mid_l3 mid_l4 mid_l5 mid_l6 mid_l7 mid_l8 mid_l9 mid_l10 mid_l11 mid_l12 mid_l13 mid_l14 mid_l15 mid_l16
+ tap_l0 tap_l1 tap_l2 tap_l3 tap_l4 tap_l5 tap_l6 tap_l7 tap_l8 tap_l9 tap_l10 tap_l11 tap_l12 tap_l13 tap_l14 tap_l15 tap_l16
+ tdc_line

* ----------------------------------------------------------------------------
* RANGE high, tied to the ramping supply
* ----------------------------------------------------------------------------
RRH   range_h vdd_h 50
xrefh vdd_h 0 range_h iout_h run_h tdc_reference
VIH   iout_h  iref_h 0
xmirh vdd_h 0 range_h iref_h vbn_h vbp_h tdc_mirror
RARMH arm_h 0 50
xlineh vdd_h 0 vbn_h vbp_h arm_h
+ mid_h0 mid_h1 mid_h2 mid_h3 mid_h4 mid_h5 mid_h6 mid_h7 mid_h8 mid_h9 mid_h10 mid_h11 mid_h12 mid_h13 mid_h14 mid_h15 mid_h16
+ tap_h0 tap_h1 tap_h2 tap_h3 tap_h4 tap_h5 tap_h6 tap_h7 tap_h8 tap_h9 tap_h10 tap_h11 tap_h12 tap_h13 tap_h14 tap_h15 tap_h16
+ tdc_line

* KLU solves the matrix faster than ngspice's default solver: 21 s against
* 27 s for the 1 us ramp at ss_000C_1v70, the same settling time.
.options klu

.control
set num_threads=1
* Gear integration, because the trapezoidal rule rings from one sample to the
* next on the output current during a 1 us ramp.
option method=gear
save vil#branch vih#branch sup_l xlinel.vbnl xlinel.vbpl xlineh.vbnl xlineh.vbpl

let ramp_end = @vtr[dc]
let stop = ramp_end + 10u
let ceiling = 5n + ramp_end / 500
tran 1n $&stop 0 $&ceiling

* ----------------------------------------------------------------------------
* Start checks
* ----------------------------------------------------------------------------
* A block that never starts reads the whole span after the ramp, so the row
* fails on a figure rather than on a missing value.
let span_us = (stop - ramp_end) * 1e6
let dead = 0
foreach branch vil#branch vih#branch
  let wave = $branch
  let final = wave[length(wave) - 1]
  if abs(final) lt 1u
    echo "$branch ends at $&final A, reference did not start"
    let dead = 1
  end
end

* a gate left near a rail means that its amplifier never took control
let supply = sup_l[length(sup_l) - 1]
foreach gate xlinel.vbnl xlinel.vbpl xlineh.vbnl xlineh.vbpl
  let wave = $gate
  let final = wave[length(wave) - 1]
  if final lt 0.2 or final gt supply - 0.2
    echo "$gate ends at $&final V, line bias did not start"
    let dead = 1
  end
end
if dead ne 0
  echo "settle_us = $&span_us"
  quit 0
end

* ----------------------------------------------------------------------------
* Settling, one figure for each range and signal
* ----------------------------------------------------------------------------
* The last sample outside 1 % of the final value marks the settling time, so
* a signal that never settles reads the whole span after the ramp. The order
* is I_REF low and high, then VBNL and VBPL low, then VBNL and VBPL high.
let index = vector(length(time))
foreach signal vil#branch vih#branch xlinel.vbnl xlinel.vbpl xlineh.vbnl xlineh.vbpl
  let wave = $signal
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.01 * abs(final)
  let last = vecmax(outside * index)
  if last lt length(time) - 1
    let last = last + 1
  end
  let settle_us = (time[last] - ramp_end) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
.endc

.end
