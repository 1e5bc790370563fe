twenty conversions at 10 MS/s, codes and supply power
* ============================================================================
* rate.sp    conversion rate and supply power, RANGE low
* ============================================================================
* The STOPs are placed as in the convert bench: slot 1 gives the tap
* crossings, slots 2 to 7 bisect the code edge of flip-flop 8, and the
* twenty conversions of slots 8 to 27 each have STOP at the middle of their
* code. Power is averaged over those twenty slots only, long after the
* reference has settled.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Slot N starts at t_first + (N - 1) * slot and START rises 1 ns into it.
* The control section repeats these times.
.param t_first = 2u
.param slot    = 100n
.param d_cal   = 10n

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 0
RRNG  range_s range 50

VSTA  start_s 0 PULSE(0 {vdd} {t_first + 1n} 50p 50p 10n {slot})
RSTA  start_s start 50

* ----------------------------------------------------------------------------
* STOP, 5 ns high
* ----------------------------------------------------------------------------
* STOP rises at eN in slot N, d_cal after START in slot 1. In the later
* slots eN only holds a place 0.5 ns before START: a source books its next
* corner as a breakpoint and reads its new corners only once that time is
* reached, so a moved STOP must lie after the corner it replaces. Slot 0
* clears the arm latch, which powers up in either state.
.param e1  = {t_first + 0*slot + 1n + d_cal}
.param e2  = {t_first + 1*slot + 0.5n}
.param e3  = {t_first + 2*slot + 0.5n}
.param e4  = {t_first + 3*slot + 0.5n}
.param e5  = {t_first + 4*slot + 0.5n}
.param e6  = {t_first + 5*slot + 0.5n}
.param e7  = {t_first + 6*slot + 0.5n}
.param e8  = {t_first + 7*slot + 0.5n}
.param e9  = {t_first + 8*slot + 0.5n}
.param e10 = {t_first + 9*slot + 0.5n}
.param e11 = {t_first + 10*slot + 0.5n}
.param e12 = {t_first + 11*slot + 0.5n}
.param e13 = {t_first + 12*slot + 0.5n}
.param e14 = {t_first + 13*slot + 0.5n}
.param e15 = {t_first + 14*slot + 0.5n}
.param e16 = {t_first + 15*slot + 0.5n}
.param e17 = {t_first + 16*slot + 0.5n}
.param e18 = {t_first + 17*slot + 0.5n}
.param e19 = {t_first + 18*slot + 0.5n}
.param e20 = {t_first + 19*slot + 0.5n}
.param e21 = {t_first + 20*slot + 0.5n}
.param e22 = {t_first + 21*slot + 0.5n}
.param e23 = {t_first + 22*slot + 0.5n}
.param e24 = {t_first + 23*slot + 0.5n}
.param e25 = {t_first + 24*slot + 0.5n}
.param e26 = {t_first + 25*slot + 0.5n}
.param e27 = {t_first + 26*slot + 0.5n}

VSO0  so0     0       PWL(0.5n 0 0.55n {vdd} 5.55n {vdd} 5.6n 0)
VSO1  so1     so0     PWL({e1} 0 {e1 + 50p} {vdd} {e1 + 5.05n} {vdd} {e1 + 5.1n} 0)
VSO2  so2     so1     PWL({e2} 0 {e2 + 50p} {vdd} {e2 + 5.05n} {vdd} {e2 + 5.1n} 0)
VSO3  so3     so2     PWL({e3} 0 {e3 + 50p} {vdd} {e3 + 5.05n} {vdd} {e3 + 5.1n} 0)
VSO4  so4     so3     PWL({e4} 0 {e4 + 50p} {vdd} {e4 + 5.05n} {vdd} {e4 + 5.1n} 0)
VSO5  so5     so4     PWL({e5} 0 {e5 + 50p} {vdd} {e5 + 5.05n} {vdd} {e5 + 5.1n} 0)
VSO6  so6     so5     PWL({e6} 0 {e6 + 50p} {vdd} {e6 + 5.05n} {vdd} {e6 + 5.1n} 0)
VSO7  so7     so6     PWL({e7} 0 {e7 + 50p} {vdd} {e7 + 5.05n} {vdd} {e7 + 5.1n} 0)
VSO8  so8     so7     PWL({e8} 0 {e8 + 50p} {vdd} {e8 + 5.05n} {vdd} {e8 + 5.1n} 0)
VSO9  so9     so8     PWL({e9} 0 {e9 + 50p} {vdd} {e9 + 5.05n} {vdd} {e9 + 5.1n} 0)
VSO10 so10    so9     PWL({e10} 0 {e10 + 50p} {vdd} {e10 + 5.05n} {vdd} {e10 + 5.1n} 0)
VSO11 so11    so10    PWL({e11} 0 {e11 + 50p} {vdd} {e11 + 5.05n} {vdd} {e11 + 5.1n} 0)
VSO12 so12    so11    PWL({e12} 0 {e12 + 50p} {vdd} {e12 + 5.05n} {vdd} {e12 + 5.1n} 0)
VSO13 so13    so12    PWL({e13} 0 {e13 + 50p} {vdd} {e13 + 5.05n} {vdd} {e13 + 5.1n} 0)
VSO14 so14    so13    PWL({e14} 0 {e14 + 50p} {vdd} {e14 + 5.05n} {vdd} {e14 + 5.1n} 0)
VSO15 so15    so14    PWL({e15} 0 {e15 + 50p} {vdd} {e15 + 5.05n} {vdd} {e15 + 5.1n} 0)
VSO16 so16    so15    PWL({e16} 0 {e16 + 50p} {vdd} {e16 + 5.05n} {vdd} {e16 + 5.1n} 0)
VSO17 so17    so16    PWL({e17} 0 {e17 + 50p} {vdd} {e17 + 5.05n} {vdd} {e17 + 5.1n} 0)
VSO18 so18    so17    PWL({e18} 0 {e18 + 50p} {vdd} {e18 + 5.05n} {vdd} {e18 + 5.1n} 0)
VSO19 so19    so18    PWL({e19} 0 {e19 + 50p} {vdd} {e19 + 5.05n} {vdd} {e19 + 5.1n} 0)
VSO20 so20    so19    PWL({e20} 0 {e20 + 50p} {vdd} {e20 + 5.05n} {vdd} {e20 + 5.1n} 0)
VSO21 so21    so20    PWL({e21} 0 {e21 + 50p} {vdd} {e21 + 5.05n} {vdd} {e21 + 5.1n} 0)
VSO22 so22    so21    PWL({e22} 0 {e22 + 50p} {vdd} {e22 + 5.05n} {vdd} {e22 + 5.1n} 0)
VSO23 so23    so22    PWL({e23} 0 {e23 + 50p} {vdd} {e23 + 5.05n} {vdd} {e23 + 5.1n} 0)
VSO24 so24    so23    PWL({e24} 0 {e24 + 50p} {vdd} {e24 + 5.05n} {vdd} {e24 + 5.1n} 0)
VSO25 so25    so24    PWL({e25} 0 {e25 + 50p} {vdd} {e25 + 5.05n} {vdd} {e25 + 5.1n} 0)
VSO26 so26    so25    PWL({e26} 0 {e26 + 50p} {vdd} {e26 + 5.05n} {vdd} {e26 + 5.1n} 0)
VSO27 stop_s  so26    PWL({e27} 0 {e27 + 50p} {vdd} {e27 + 5.05n} {vdd} {e27 + 5.1n} 0)
RSTO  stop_s  stop 50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
* Each flip-flop output carries the encoder's input gate (2 fF).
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

* ----------------------------------------------------------------------------
* Encoder through d_cosim
* ----------------------------------------------------------------------------
* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set
* to 10 ps. Reset is released at 1 ns, before the first STOP falls.
VRST  rst_n 0 PWL(0 0 1n 0 1.05n {vdd})

aq [rst_n stop q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+ [d_rst_n d_stop d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

aenc [d_rst_n d_stop d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1]
+ [d_c3 d_c2 d_c1 d_c0] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/tdc_encoder.vvp"] delay=10p

ac [d_c3 d_c2 d_c1 d_c0] [c3 c2 c1 c0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
cc0 c0 0 20f
cc1 c1 0 20f
cc2 c2 0 20f
cc3 c3 0 20f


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

* KLU solves the extracted circuit's matrix several times faster than
* ngspice's default solver.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(start) v(stop) v(q8) v(c0) v(c1) v(c2) v(c3) v(xcore.vbn) v(xcore.xbank.ck1)
+ v(xcore.tap1) v(xcore.mid1) v(xcore.tap2) v(xcore.mid2) v(xcore.tap3) v(xcore.mid3)
+ v(xcore.tap4) v(xcore.mid4) v(xcore.tap5) v(xcore.mid5) v(xcore.tap6) v(xcore.mid6)
+ v(xcore.tap7) v(xcore.mid7) v(xcore.tap8) v(xcore.mid8) v(xcore.tap9) v(xcore.mid9)
+ v(xcore.tap10) v(xcore.mid10) v(xcore.tap11) v(xcore.mid11) v(xcore.tap12) v(xcore.mid12)
+ v(xcore.tap13) v(xcore.mid13) v(xcore.tap14) v(xcore.mid14) v(xcore.tap15) v(xcore.mid15)

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* expect: code read 60 ns into the slot (99 for none)
compose expect values 15 99 99 99 99 99 99 7 0 15 3 11 1 13 5 9 2 14 6 10 4 12 8 15 0 14 7
let d_cal = 10n

let slot_start = vector(28) * 0
let n = 1
while n le 27
  let slot_start[n] = 2u + (n - 1) * 100n
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Run, pausing 90 ns into slots 1 to 7
* ----------------------------------------------------------------------------
* Between conversions the step may grow to 5 ns; the sources' corners are
* breakpoints, so every edge is still stepped finely.
let stop_at = slot_start[1] + 90n
stop when time > $&stop_at
tran 1n 4.7u 0 5n
let level = v(vdd)[0]
let half = level / 2
let failed = 0

let bias_zero = -1
let bias_settled = -1
meas tran bias_zero find v(xcore.vbn) at=0
meas tran bias_settled find v(xcore.vbn) at=1.99u
echo "VBN at 0 s and at 1.99 us (V): $&bias_zero $&bias_settled"

* every edge is START to the tap crossing, less STOP to the clock
let t_start = -1
let t_stop = -1
let t_clock = -1
meas tran t_start when v(start)=$&half rise=1 from=2u
meas tran t_stop when v(stop)=$&half rise=1 from=2u
meas tran t_clock when v(xcore.xbank.ck1)=$&half rise=1 from=2u
let failed = failed + (t_start lt 0) + (t_stop lt 0) + (t_clock lt 0)
let edge = vector(16) * 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_tap = -1
  let cross = v(xcore.tap$k) - v(xcore.mid$k)
  meas tran t_tap when cross=0 rise=1 from=2u
  let edge[$k] = t_tap - t_start - (t_clock - t_stop)
  let failed = failed + (t_tap lt 0) + (edge[$k] le 0) + (edge[$k] ge d_cal)
end
let lsb = (edge[15] - edge[1]) / 14
let edge_ps = edge * 1e12
echo "tap crossings less clock delay (ps): $&edge_ps"

* bracket of the code edge of flip-flop 8
let low_end = edge[8] - 2 * lsb
let high_end = edge[8] + 2 * lsb
let low = low_end
let high = high_end

let slot = 1
while slot le 7
  if slot gt 1
    * flip-flop 8 still holds the decision of the slot that just ran
    let decision = v(q8)[length(v(q8)) - 1]
    if decision gt half
      let high = probe
    else
      let low = probe
    end
  end
  let probe = (low + high) / 2
  let shift = probe - edge[8]

  * move the STOPs that this pause decides
  let first = slot + 1
  if slot lt 7
    let last = first
  else
    let failed = failed + (low eq low_end) + (high eq high_end)
    let shift_ps = shift * 1e12
    echo "sampling shift (ps): $&shift_ps"
    let last = 27
  end
  let n = first
  while n le last
    if n le 7
      let interval = probe
    else
      let code = expect[n - 1]
      if code eq 0
        let interval = edge[1] + shift - lsb / 2
      else
        if code eq 15
          let interval = edge[15] + shift + lsb / 2
        else
          let interval = (edge[code] + edge[code + 1]) / 2 + shift
        end
      end
    end
    let failed = failed + (interval + 0.5n le 0)
    let corner = slot_start[n] + 1n + interval
    let points = vector(8) * 0
    let points[0] = corner
    let points[2] = corner + 50p
    let points[3] = level
    let points[4] = corner + 5.05n
    let points[5] = level
    let points[6] = corner + 5.1n
    set source = vso$&n
    alter $source pwl = points
    let n = n + 1
  end

  delete all
  if slot lt 7
    let stop_at = slot_start[slot + 1] + 90n
    stop when time > $&stop_at
  end
  if failed eq 0
    resume
    let slot = slot + 1
  else
    echo "calibration failed in $&failed checks at slot $&slot"
    let slot = 8
  end
end

* ----------------------------------------------------------------------------
* Codes, supply current and cases for the post script
* ----------------------------------------------------------------------------
if failed eq 0
  wrdata rate_codes.txt v(stop) v(c0) v(c1) v(c2) v(c3) i(vdd)
  echo "slot read_ns expected" > rate_cases.txt
  let cases = 0
  let n = 1
  while n le 27
    let code = expect[n - 1]
    if code le 15
      let read_ns = slot_start[n] * 1e9 + 60
      echo "$&n $&read_ns $&code" >> rate_cases.txt
      let cases = cases + 1
    end
    let n = n + 1
  end
  echo "end $&cases" >> rate_cases.txt
end
.endc
.end
