whole converter, conversions at shrinking gaps after STOP falls
* ============================================================================
* recovery.sp    recovery of the line after STOP's falling edge
* ============================================================================
* On each range a first conversion after a long rest sets the reference
* code, and six more follow with the next START a shrinking gap after the
* previous STOP falls (20, 10, 6, 4, 3 and 2 ns), STOP each time the same
* interval after START, near mid-scale. A line that has not recovered
* reads another code. Q1 to Q15 are read directly and counted. Each range
* prints the shortest gap from which every conversion reads the reference
* code (recovery_low_ns, recovery_high_ns).

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

.param range    = 0
.param t0       = 1u
.param interval = {0.9n + range*1.0n}
.param high     = 5n

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* START k rises at s_k; STOP rises interval later and falls high after
* that; the next START follows that fall by the gap.
.param s0 = {t0}
.param s1 = {s0 + interval + high + 20n}
.param s2 = {s1 + interval + high + 10n}
.param s3 = {s2 + interval + high + 6n}
.param s4 = {s3 + interval + high + 4n}
.param s5 = {s4 + interval + high + 3n}
.param s6 = {s5 + interval + high + 2n}

* ----------------------------------------------------------------------------
* Supply, RANGE, START and STOP
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 {range*vdd}
RRNG  range_s range 50

* START high for 1 ns each time
VSTA  start_s 0 PWL(0 0
+ {s0} 0 {s0 + 50p} {vdd} {s0 + 1n} {vdd} {s0 + 1.05n} 0
+ {s1} 0 {s1 + 50p} {vdd} {s1 + 1n} {vdd} {s1 + 1.05n} 0
+ {s2} 0 {s2 + 50p} {vdd} {s2 + 1n} {vdd} {s2 + 1.05n} 0
+ {s3} 0 {s3 + 50p} {vdd} {s3 + 1n} {vdd} {s3 + 1.05n} 0
+ {s4} 0 {s4 + 50p} {vdd} {s4 + 1n} {vdd} {s4 + 1.05n} 0
+ {s5} 0 {s5 + 50p} {vdd} {s5 + 1n} {vdd} {s5 + 1.05n} 0
+ {s6} 0 {s6 + 50p} {vdd} {s6 + 1n} {vdd} {s6 + 1.05n} 0)
RSTA  start_s start 50

* VSCL clears the arm latch, which may settle armed at the operating point.
VSCL  so_clr  0      PWL(0.5n 0 0.55n {vdd} 5.55n {vdd} 5.6n 0)
VSTO  stop_s  so_clr PWL(0 0
+ {s0 + interval} 0 {s0 + interval + 50p} {vdd} {s0 + interval + high} {vdd} {s0 + interval + high + 50p} 0
+ {s1 + interval} 0 {s1 + interval + 50p} {vdd} {s1 + interval + high} {vdd} {s1 + interval + high + 50p} 0
+ {s2 + interval} 0 {s2 + interval + 50p} {vdd} {s2 + interval + high} {vdd} {s2 + interval + high + 50p} 0
+ {s3 + interval} 0 {s3 + interval + 50p} {vdd} {s3 + interval + high} {vdd} {s3 + interval + high + 50p} 0
+ {s4 + interval} 0 {s4 + interval + 50p} {vdd} {s4 + interval + high} {vdd} {s4 + interval + high + 50p} 0
+ {s5 + interval} 0 {s5 + interval + 50p} {vdd} {s5 + interval + high} {vdd} {s5 + interval + high + 50p} 0
+ {s6 + interval} 0 {s6 + interval + 50p} {vdd} {s6 + interval + high} {vdd} {s6 + interval + high + 50p} 0)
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

* KLU, and the truncation control of the model bench (design note on the
* edges bench's time steps)
.options klu trtol=1 reltol=3e-4

.control
set num_threads=1
save v(start) v(stop) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* ----------------------------------------------------------------------------
* Both ranges, codes 4 ns after each STOP
* ----------------------------------------------------------------------------
let level = @vdd[dc]
let half = level / 2
let gaps = vector(7) * 0
let gaps[1] = 20n
let gaps[2] = 10n
let gaps[3] = 6n
let gaps[4] = 4n
let gaps[5] = 3n
let gaps[6] = 2n
* -1 where even the 20 ns gap gives another code
let recovered = vector(2) * 0 - 1

let side = 0
while side lt 2
  alterparam range = $&side
  reset
  let interval = 0.9n + side * 1.0n
  let span = 7 * (interval + 5n) + 50n
  let t_end = 1u + span
  tran 1n $&t_end

  let start_at = 1u
  let holding = 1
  let k = 0
  while k lt 7
    let start_at = start_at + gaps[k]
    let read_at = start_at + interval + 4n
    let code = 0
    foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = -1
      meas tran q find v(q$bit) at=$&read_at
      let code = code + (q gt half)
    end
    if k eq 0
      let reference = code
    end
    let gap_ns = gaps[k] * 1e9
    echo "range $&side conversion $&k gap $&gap_ns ns: code $&code"
    let holding = holding * (code eq reference)
    if holding * (k gt 0)
      let recovered[side] = gaps[k]
    end
    let start_at = start_at + interval + 5n
    let k = k + 1
  end
  let side = side + 1
end

let recovery_low_ns = recovered[0] * 1e9
let recovery_high_ns = recovered[1] * 1e9
echo "recovery_low_ns = $&recovery_low_ns"
echo "recovery_high_ns = $&recovery_high_ns"
.endc
.end
