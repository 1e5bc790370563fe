twenty conversions at 10 MS/s, codes and supply power
* ============================================================================
* rate.sp    conversion rate and supply power, RANGE low
* ============================================================================
* As in the convert bench, the first slot has a late STOP and gives the code
* edges, and the transient then pauses while every later STOP is moved to the
* middle of its code. Power is averaged over the twenty conversions only,
* after the reference has settled.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Slot N starts at t_first + (N - 1) * slot. START rises 1 ns into its slot
* and STOP d_cal after START until the control section moves it. The control
* section repeats these times.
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

* the first pulse clears the arm latch, which powers up in either state
VSO0  so0     0    PULSE(0 {vdd} 0.5n 50p 50p 5n 1)
VSO1  so1     so0  PULSE(0 {vdd} {t_first + 0*slot + 1n + d_cal}  50p 50p 5n 1)
VSO2  so2     so1  PULSE(0 {vdd} {t_first + 1*slot + 1n + d_cal}  50p 50p 5n 1)
VSO3  so3     so2  PULSE(0 {vdd} {t_first + 2*slot + 1n + d_cal}  50p 50p 5n 1)
VSO4  so4     so3  PULSE(0 {vdd} {t_first + 3*slot + 1n + d_cal}  50p 50p 5n 1)
VSO5  so5     so4  PULSE(0 {vdd} {t_first + 4*slot + 1n + d_cal}  50p 50p 5n 1)
VSO6  so6     so5  PULSE(0 {vdd} {t_first + 5*slot + 1n + d_cal}  50p 50p 5n 1)
VSO7  so7     so6  PULSE(0 {vdd} {t_first + 6*slot + 1n + d_cal}  50p 50p 5n 1)
VSO8  so8     so7  PULSE(0 {vdd} {t_first + 7*slot + 1n + d_cal}  50p 50p 5n 1)
VSO9  so9     so8  PULSE(0 {vdd} {t_first + 8*slot + 1n + d_cal}  50p 50p 5n 1)
VSO10 so10    so9  PULSE(0 {vdd} {t_first + 9*slot + 1n + d_cal} 50p 50p 5n 1)
VSO11 so11    so10 PULSE(0 {vdd} {t_first + 10*slot + 1n + d_cal} 50p 50p 5n 1)
VSO12 so12    so11 PULSE(0 {vdd} {t_first + 11*slot + 1n + d_cal} 50p 50p 5n 1)
VSO13 so13    so12 PULSE(0 {vdd} {t_first + 12*slot + 1n + d_cal} 50p 50p 5n 1)
VSO14 so14    so13 PULSE(0 {vdd} {t_first + 13*slot + 1n + d_cal} 50p 50p 5n 1)
VSO15 so15    so14 PULSE(0 {vdd} {t_first + 14*slot + 1n + d_cal} 50p 50p 5n 1)
VSO16 so16    so15 PULSE(0 {vdd} {t_first + 15*slot + 1n + d_cal} 50p 50p 5n 1)
VSO17 so17    so16 PULSE(0 {vdd} {t_first + 16*slot + 1n + d_cal} 50p 50p 5n 1)
VSO18 so18    so17 PULSE(0 {vdd} {t_first + 17*slot + 1n + d_cal} 50p 50p 5n 1)
VSO19 so19    so18 PULSE(0 {vdd} {t_first + 18*slot + 1n + d_cal} 50p 50p 5n 1)
VSO20 stop_s  so19 PULSE(0 {vdd} {t_first + 19*slot + 1n + d_cal} 50p 50p 5n 1)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(start) v(stop) v(c0) v(c1) v(c2) v(c3) v(xcore.vbn) v(xcore.xbank.ck1)
+ v(xcore.tap1) v(xcore.mid1) v(xcore.tap2) v(xcore.mid2) v(xcore.tap3) v(xcore.mid3)
+ v(xcore.tap4) v(xcore.mid4) v(xcore.tap5) v(xcore.mid5) v(xcore.tap6) v(xcore.mid6)
+ v(xcore.tap7) v(xcore.mid7) v(xcore.tap8) v(xcore.mid8) v(xcore.tap9) v(xcore.mid9)
+ v(xcore.tap10) v(xcore.mid10) v(xcore.tap11) v(xcore.mid11) v(xcore.tap12) v(xcore.mid12)
+ v(xcore.tap13) v(xcore.mid13) v(xcore.tap14) v(xcore.mid14) v(xcore.tap15) v(xcore.mid15)

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
* code read 60 ns into each slot, slot 1 over range and the rest mid-code
compose expect values 15 7 0 14 3 11 1 13 5 9 2 12 6 10 4 8 15 0 14 7
let d_cal = 10n

* ----------------------------------------------------------------------------
* Run, pausing after slot 1
* ----------------------------------------------------------------------------
stop when time > 2.06u
tran 1n 4u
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
let edge = vector(16)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_tap = -1
  let cross = v(xcore.tap$k) - v(xcore.mid$k)
  meas tran t_tap when cross=0 rise=1 from=2u
  let edge[$k] = t_tap - t_start - (t_clock - t_stop)
  let failed = failed + (t_tap lt 0) + (edge[$k] le 0) + (edge[$k] ge d_cal)
end
let lsb = (edge[15] - edge[1]) / 14
echo "code edges (ps):"
print edge * 1e12

* STOP to the middle of each code
let slot = 2
while slot le 20
  let code = expect[slot - 1]
  if code eq 0
    let interval = edge[1] - lsb / 2
  else
    if code eq 15
      let interval = edge[15] + lsb / 2
    else
      let interval = (edge[code] + edge[code + 1]) / 2
    end
  end
  let pulse = vector(7)
  let pulse[1] = level
  let pulse[2] = 2u + (slot - 1) * 100n + 1n + interval
  let pulse[3] = 50p
  let pulse[4] = 50p
  let pulse[5] = 5n
  let pulse[6] = 1
  set source = vso$&slot
  alter $source pulse = pulse
  let slot = slot + 1
end

delete all
if failed gt 0
  echo "code edges not found or out of range in $&failed measurements"
else
  resume

  * ----------------------------------------------------------------------------
  * Codes, supply current and cases for the post script
  * ----------------------------------------------------------------------------
  wrdata rate_codes.txt v(stop) v(c0) v(c1) v(c2) v(c3) i(vdd)
  echo "slot read_ns expected" > rate_cases.txt
  let slot = 1
  while slot le 20
    let read_ns = 2000 + (slot - 1) * 100 + 60
    let code = expect[slot - 1]
    echo "$&slot $&read_ns $&code" >> rate_cases.txt
    let slot = slot + 1
  end
  echo "end 20" >> rate_cases.txt
end
.endc
.end
