whole converter with its encoder, codes on both ranges
* ============================================================================
* convert.sp    whole-converter code check with the encoder
* ============================================================================
* The expected codes follow the converter's own code edges, so they hold at
* a corner where the LSB is far from nominal. On each range a first slot
* with a late STOP gives the tap crossings, six slots bisect the code edge
* of flip-flop 8 to find the sampling delay, and every later STOP is then
* placed at the middle of its code. The transient pauses after each of
* those slots to move the next STOPs. A reset would restart the encoder's
* Icarus run, which d_cosim cannot do.
*
* The supply ramps up with no initial condition on the arm latch, and the
* first conversion (slot 0) comes before any calibration. Its STOP is fixed
* here, and the post script takes its expected code from the RANGE low code
* edges that the deck finds later and writes to convert_edges.txt.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Slots are 100 ns apart (10 MS/s) and START rises 1 ns into each. Slots 0
* to 14 run with RANGE low, 15 to 33 with RANGE high after 2 us to settle.
* The control section repeats these times.
.param t_ramp  = 1u
.param t_first = 1.9u
.param t_low   = 2u
.param t_range = 3.4u
.param t_high  = 5.4u
.param slot    = 100n
.param d_cal   = 10n
.param d_first = 0.86n

* ----------------------------------------------------------------------------
* Supply and RANGE
* ----------------------------------------------------------------------------
VDD   vdd     0 PWL(0 0 {t_ramp} {vdd})
VRNG  range_s 0 PWL(0 0 {t_range} 0 {t_range + 50p} {vdd})
RRNG  range_s range 50

* ----------------------------------------------------------------------------
* START, one pulse a slot
* ----------------------------------------------------------------------------
* Slot 31 has no START, since the line is still armed from slot 30. Slot 32
* has a 2 ns START, which falls before its STOP.
VSA0  sa0     0       PULSE(0 {vdd} {t_first + 1n} 50p 50p 10n 1)
VSA1  sa1     sa0     PULSE(0 {vdd} {t_low + 0*slot + 1n} 50p 50p 10n 1)
VSA2  sa2     sa1     PULSE(0 {vdd} {t_low + 1*slot + 1n} 50p 50p 10n 1)
VSA3  sa3     sa2     PULSE(0 {vdd} {t_low + 2*slot + 1n} 50p 50p 10n 1)
VSA4  sa4     sa3     PULSE(0 {vdd} {t_low + 3*slot + 1n} 50p 50p 10n 1)
VSA5  sa5     sa4     PULSE(0 {vdd} {t_low + 4*slot + 1n} 50p 50p 10n 1)
VSA6  sa6     sa5     PULSE(0 {vdd} {t_low + 5*slot + 1n} 50p 50p 10n 1)
VSA7  sa7     sa6     PULSE(0 {vdd} {t_low + 6*slot + 1n} 50p 50p 10n 1)
VSA8  sa8     sa7     PULSE(0 {vdd} {t_low + 7*slot + 1n} 50p 50p 10n 1)
VSA9  sa9     sa8     PULSE(0 {vdd} {t_low + 8*slot + 1n} 50p 50p 10n 1)
VSA10 sa10    sa9     PULSE(0 {vdd} {t_low + 9*slot + 1n} 50p 50p 10n 1)
VSA11 sa11    sa10    PULSE(0 {vdd} {t_low + 10*slot + 1n} 50p 50p 10n 1)
VSA12 sa12    sa11    PULSE(0 {vdd} {t_low + 11*slot + 1n} 50p 50p 10n 1)
VSA13 sa13    sa12    PULSE(0 {vdd} {t_low + 12*slot + 1n} 50p 50p 10n 1)
VSA14 sa14    sa13    PULSE(0 {vdd} {t_low + 13*slot + 1n} 50p 50p 10n 1)
VSA15 sa15    sa14    PULSE(0 {vdd} {t_high + 0*slot + 1n} 50p 50p 10n 1)
VSA16 sa16    sa15    PULSE(0 {vdd} {t_high + 1*slot + 1n} 50p 50p 10n 1)
VSA17 sa17    sa16    PULSE(0 {vdd} {t_high + 2*slot + 1n} 50p 50p 10n 1)
VSA18 sa18    sa17    PULSE(0 {vdd} {t_high + 3*slot + 1n} 50p 50p 10n 1)
VSA19 sa19    sa18    PULSE(0 {vdd} {t_high + 4*slot + 1n} 50p 50p 10n 1)
VSA20 sa20    sa19    PULSE(0 {vdd} {t_high + 5*slot + 1n} 50p 50p 10n 1)
VSA21 sa21    sa20    PULSE(0 {vdd} {t_high + 6*slot + 1n} 50p 50p 10n 1)
VSA22 sa22    sa21    PULSE(0 {vdd} {t_high + 7*slot + 1n} 50p 50p 10n 1)
VSA23 sa23    sa22    PULSE(0 {vdd} {t_high + 8*slot + 1n} 50p 50p 10n 1)
VSA24 sa24    sa23    PULSE(0 {vdd} {t_high + 9*slot + 1n} 50p 50p 10n 1)
VSA25 sa25    sa24    PULSE(0 {vdd} {t_high + 10*slot + 1n} 50p 50p 10n 1)
VSA26 sa26    sa25    PULSE(0 {vdd} {t_high + 11*slot + 1n} 50p 50p 10n 1)
VSA27 sa27    sa26    PULSE(0 {vdd} {t_high + 12*slot + 1n} 50p 50p 10n 1)
VSA28 sa28    sa27    PULSE(0 {vdd} {t_high + 13*slot + 1n} 50p 50p 10n 1)
VSA29 sa29    sa28    PULSE(0 {vdd} {t_high + 14*slot + 1n} 50p 50p 10n 1)
VSA30 sa30    sa29    PULSE(0 {vdd} {t_high + 15*slot + 1n} 50p 50p 10n 1)
VSA32 sa32    sa30    PULSE(0 {vdd} {t_high + 17*slot + 1n} 50p 50p 2n 1)
VSA33 start_s sa32    PULSE(0 {vdd} {t_high + 18*slot + 1n} 50p 50p 10n 1)
RSTA  start_s start 50

* ----------------------------------------------------------------------------
* STOP, 5 ns high
* ----------------------------------------------------------------------------
* STOP rises at eN in slot N. Slots 1 and 15 have it d_cal after START. In
* the slots that the control section moves, eN only holds a place 0.5 ns
* before START: a source books its next corner as a breakpoint and reads
* its new corners only once that time is reached, so a moved STOP must lie
* after the corner it replaces. Slot 0 has STOP d_first after START, near
* the middle of code 8 at typical, 6 at slow and 10 at fast. Slot 29 has
* STOP 1 ns before START and slot 30 has no STOP.
.param e0  = {t_first + 1n + d_first}
.param e1  = {t_low + 0*slot + 1n + d_cal}
.param e2  = {t_low + 1*slot + 0.5n}
.param e3  = {t_low + 2*slot + 0.5n}
.param e4  = {t_low + 3*slot + 0.5n}
.param e5  = {t_low + 4*slot + 0.5n}
.param e6  = {t_low + 5*slot + 0.5n}
.param e7  = {t_low + 6*slot + 0.5n}
.param e8  = {t_low + 7*slot + 0.5n}
.param e9  = {t_low + 8*slot + 0.5n}
.param e10 = {t_low + 9*slot + 0.5n}
.param e11 = {t_low + 10*slot + 0.5n}
.param e12 = {t_low + 11*slot + 0.5n}
.param e13 = {t_low + 12*slot + 0.5n}
.param e14 = {t_low + 13*slot + 0.5n}
.param e15 = {t_high + 0*slot + 1n + d_cal}
.param e16 = {t_high + 1*slot + 0.5n}
.param e17 = {t_high + 2*slot + 0.5n}
.param e18 = {t_high + 3*slot + 0.5n}
.param e19 = {t_high + 4*slot + 0.5n}
.param e20 = {t_high + 5*slot + 0.5n}
.param e21 = {t_high + 6*slot + 0.5n}
.param e22 = {t_high + 7*slot + 0.5n}
.param e23 = {t_high + 8*slot + 0.5n}
.param e24 = {t_high + 9*slot + 0.5n}
.param e25 = {t_high + 10*slot + 0.5n}
.param e26 = {t_high + 11*slot + 0.5n}
.param e27 = {t_high + 12*slot + 0.5n}
.param e28 = {t_high + 13*slot + 0.5n}
.param e29 = {t_high + 14*slot}
.param e31 = {t_high + 16*slot + 4n}
.param e32 = {t_high + 17*slot + 0.5n}
.param e33 = {t_high + 18*slot + 0.5n}

VSO0  so0     0       PWL({e0} 0 {e0 + 50p} {vdd} {e0 + 5.05n} {vdd} {e0 + 5.1n} 0)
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
VSO27 so27    so26    PWL({e27} 0 {e27 + 50p} {vdd} {e27 + 5.05n} {vdd} {e27 + 5.1n} 0)
VSO28 so28    so27    PWL({e28} 0 {e28 + 50p} {vdd} {e28 + 5.05n} {vdd} {e28 + 5.1n} 0)
VSO29 so29    so28    PWL({e29} 0 {e29 + 50p} {vdd} {e29 + 5.05n} {vdd} {e29 + 5.1n} 0)
VSO31 so31    so29    PWL({e31} 0 {e31 + 50p} {vdd} {e31 + 5.05n} {vdd} {e31 + 5.1n} 0)
VSO32 so32    so31    PWL({e32} 0 {e32 + 50p} {vdd} {e32 + 5.05n} {vdd} {e32 + 5.1n} 0)
VSO33 stop_s  so32    PWL({e33} 0 {e33 + 50p} {vdd} {e33 + 5.05n} {vdd} {e33 + 5.1n} 0)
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
* to 10 ps. Reset is released once the supply is up, before the first STOP.
VRST  rst_n 0 PWL(0 0 1.5u 0 {1.5u + 50p} {vdd})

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


* KLU solves the extracted circuit's matrix several times faster than
* ngspice's default solver.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(start) v(stop) v(q8) v(c0) v(c1) v(c2) v(c3) v(xcore.vbn) v(xcore.xbank.ck1)
+ v(xcore.tap1) v(xcore.mid1) v(xcore.tap2) v(xcore.mid2) v(xcore.tap3) v(xcore.mid3)
+ v(xcore.tap4) v(xcore.mid4) v(xcore.tap5) v(xcore.mid5) v(xcore.tap6) v(xcore.mid6)
+ v(xcore.tap7) v(xcore.mid7) v(xcore.tap8) v(xcore.mid8) v(xcore.tap9) v(xcore.mid9)
+ v(xcore.tap10) v(xcore.mid10) v(xcore.tap11) v(xcore.mid11) v(xcore.tap12) v(xcore.mid12)
+ v(xcore.tap13) v(xcore.mid13) v(xcore.tap14) v(xcore.mid14) v(xcore.tap15) v(xcore.mid15)

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* expect: code read 60 ns into the slot (99 for none)
* role: 1 tap crossings, 2 bisection, 3 middle of its code, 0 as in the netlist
compose expect values 15 99 99 99 99 99 99 7 0 15 1 11 3 14 15 99 99 99 99 99 99 3 14 0 11 1 15 7 0 99 15 14 3
compose role   values  1  2  2  2  2  2  2 3 3  3 3  3 3  3  1  2  2  2  2  2  2 3  3 3  3 3  3 3 0  0  0  3 3
compose pauses values 1 2 3 4 5 6 7 15 16 17 18 19 20 21
let d_cal = 10n
let t_first = 1.9u

let slot_start = vector(34) * 0
let n = 1
while n le 33
  if n le 14
    let slot_start[n] = 2u + (n - 1) * 100n
  else
    let slot_start[n] = 5.4u + (n - 15) * 100n
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Run, pausing 90 ns into every slot that decides later STOPs
* ----------------------------------------------------------------------------
* Between conversions the step may grow to 5 ns; the sources' corners are
* breakpoints, so every edge is still stepped finely.
let stop_at = slot_start[1] + 90n
stop when time > $&stop_at
tran 1n 7.3u 0 5n
let level = v(vdd)[length(v(vdd)) - 1]
let half = level / 2
let failed = 0

let bias_first = -1
let bias_settled = -1
meas tran bias_first find v(xcore.vbn) at=1.9u
meas tran bias_settled find v(xcore.vbn) at=1.99u
echo "VBN at 1.9 us and at 1.99 us (V): $&bias_first $&bias_settled"

let pause = 0
while pause lt 14
  let slot = pauses[pause]
  let t_from = slot_start[slot]

  if role[slot - 1] eq 1
    * every edge is START to the tap crossing, less STOP to the clock
    let t_start = -1
    let t_stop = -1
    let t_clock = -1
    meas tran t_start when v(start)=$&half rise=1 from=$&t_from
    meas tran t_stop when v(stop)=$&half rise=1 from=$&t_from
    meas tran t_clock when v(xcore.xbank.ck1)=$&half rise=1 from=$&t_from
    let failed = failed + (t_start lt 0) + (t_stop lt 0) + (t_clock lt 0)
    let edge = vector(16) * 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let t_tap = -1
      let cross = v(xcore.tap$k) - v(xcore.mid$k)
      meas tran t_tap when cross=0 rise=1 from=$&t_from
      let edge[$k] = t_tap - t_start - (t_clock - t_stop)
      let failed = failed + (t_tap lt 0) + (edge[$k] le 0) + (edge[$k] ge d_cal)
    end
    let lsb = (edge[15] - edge[1]) / 14
    let edge_ps = edge * 1e12
    echo "tap crossings less clock delay from slot $&slot (ps): $&edge_ps"

    * bracket of the code edge of flip-flop 8
    let low_end = edge[8] - 2 * lsb
    let high_end = edge[8] + 2 * lsb
    let low = low_end
    let high = high_end
  else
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
  if role[slot] eq 2
    let last = first
  else
    let failed = failed + (low eq low_end) + (high eq high_end)
    let shift_ps = shift * 1e12
    echo "sampling shift from slot $&slot (ps): $&shift_ps"
    if slot lt 14
      let last = 14
      let edges_low = (edge + shift) * 1e12
    else
      let last = 33
      let edges_high = (edge + shift) * 1e12
    end
  end
  let n = first
  while n le last
    let placing = 1
    if role[n - 1] eq 2
      let interval = probe
    else
      if role[n - 1] eq 3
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
      else
        let placing = 0
      end
    end
    if placing eq 1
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
    end
    let n = n + 1
  end

  delete all
  if pause lt 13
    let stop_at = slot_start[pauses[pause + 1]] + 90n
    stop when time > $&stop_at
  end
  if failed eq 0
    resume
    let pause = pause + 1
  else
    echo "calibration failed in $&failed checks at slot $&slot"
    let pause = 14
  end
end

* ----------------------------------------------------------------------------
* Codes, cases and code edges for the post script
* ----------------------------------------------------------------------------
* Written after a failed calibration too, so the post script counts every
* case that was not reached as unreadable.
wrdata convert_codes.txt v(start) v(stop) v(c0) v(c1) v(c2) v(c3)
echo "slot read_ns expected" > convert_cases.txt
let read_ns = t_first * 1e9 + 60
echo "0 $&read_ns ?" >> convert_cases.txt
let cases = 1
let n = 1
while n le 33
  let code = expect[n - 1]
  if code le 15
    let read_ns = slot_start[n] * 1e9 + 60
    echo "$&n $&read_ns $&code" >> convert_cases.txt
    let cases = cases + 1
  end
  let n = n + 1
end
echo "end $&cases" >> convert_cases.txt

if failed eq 0
  echo "code low_ps high_ps" > convert_edges.txt
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let low_ps = edges_low[$k]
    let high_ps = edges_high[$k]
    echo "$k $&low_ps $&high_ps" >> convert_edges.txt
  end
  echo "end 15" >> convert_edges.txt
end
.endc
.end
