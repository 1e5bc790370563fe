whole converter, first and last code edges bisected at Q1 and Q15
* ============================================================================
* model.sp    first and last code edges of the whole converter
* ============================================================================
* The transistor side of the model bench (benches/model.py writes
* model_brackets.inc and runs this deck). The encoder is left out and Q1
* and Q15 are read directly, since d_cosim runs once in an ngspice session.
* A run of the deck searches one code edge, edge 1 or edge 15 of one range
* (benches/model.py runs the four at once, each in its own folder). It is
* one transient with one conversion every 100 ns and a pause after each to
* place the next STOP. The first two conversions probe a guide width below
* and then above the model's edge, and each later one halves the bracket,
* until it is narrower than the final width. A bracket end that no probe
* has moved means an edge outside the bracket, and the search fails.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* predicted edges, bracket, guide and final widths, the most conversions,
* and the edge searched (run_side, 0 low and 1 high; run_edge, 0 for edge 1
* and 1 for edge 15), as .csparam lines
.include model_brackets.inc

.param range   = 0
.param t_first = 0.2u
.param slot    = 100n

* ----------------------------------------------------------------------------
* Supply, RANGE and START
* ----------------------------------------------------------------------------
* START rises 1 ns into every slot.
VDD   vdd     0 {vdd}
VRNG  range_s 0 {range*vdd}
RRNG  range_s range 50

VSTA  start_s 0 PULSE(0 {vdd} {t_first + 1n} 50p 50p 10n {slot})
RSTA  start_s start 50

* ----------------------------------------------------------------------------
* STOP, 5 ns high
* ----------------------------------------------------------------------------
* VSCL clears the arm latch, which may settle armed at the operating point.
* VSTO is rewritten at every pause with the next conversion's pulse and one
* corner 0.5 ns before the conversion after it: a source books its next
* corner as a breakpoint and reads new corners only once that time is
* reached, so every moved pulse must lie after a corner booked before the
* pause.
VSCL  so_clr  0       PWL(0.5n 0 0.55n {vdd} 5.55n {vdd} 5.6n 0)
VSTO  stop_s  so_clr  PWL({t_first + 0.5n} 0 {t_first + 0.6n} 0)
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

* KLU solves the extracted circuit's matrix several times faster than
* ngspice's default solver. At the default truncation control a tap's
* crossing moves by tens of ps from one conversion to the next; trtol 1
* with reltol 3e-4 holds it to about 1 ps (design note on the edges
* bench's time steps).
.options klu trtol=1 reltol=3e-4

.control
set num_threads=1
save v(start) v(stop) v(q1) v(q15)

* ----------------------------------------------------------------------------
* Bracket of the edge searched, one transient
* ----------------------------------------------------------------------------
* side 0 is RANGE low, side 1 RANGE high; edge index 0 is edge 1 (Q1),
* index 1 edge 15 (Q15)
let level = @vdd[dc]
let half = level / 2
let t_first = 0.2u
let slot = 100n
let failed = 0
let side = run_side
let edge = run_edge
let k = 1 + 14 * edge
* the output of the flip-flop searched
set qk = q1
if edge eq 1
  set qk = q15
end
let centres = vector(4)
let centres[0] = low_1
let centres[1] = low_15
let centres[2] = high_1
let centres[3] = high_15
let centre = centres[2 * side + edge]
let widths = vector(2)
let widths[0] = half_low
let widths[1] = half_high
let guides = vector(2)
let guides[0] = guide_low
let guides[1] = guide_high
let finals = vector(2)
let finals[0] = final_low
let finals[1] = final_high
let final = finals[side]
let low = centre - widths[side]
let high = centre + widths[side]
let first_low = low
let first_high = high
let decided = 0
let decided_probe = -1
let slowest = 0
let placed_sum = 0
let placed_least = 1
let placed_most = -1

alterparam range = $&side
reset
delete all
let t_end = t_first + batches * slot
stop when time > 0.1u
tran 1n $&t_end

let b = 0
let narrow = 0
while narrow eq 0
  let first = t_first + b * slot

  * the guides either side of the model's edge, then the middles; a guide
  * outside the bracket gives way to the middle
  let probe = (low + high) / 2
  let guide = centre + (2 * b - 1) * guides[side]
  if b lt 2
    if guide gt low
      if guide lt high
        let probe = guide
      end
    end
  end

  * the pulse, then the corner that the next conversion's pulse follows
  let points = vector(16) * 0
  let corner = first + 1n + probe
  let points[0] = corner
  let points[2] = corner + 50p
  let points[3] = level
  let points[4] = corner + 5.05n
  let points[5] = level
  let points[6] = corner + 5.1n
  let next = first + slot
  let points[8] = next + 0.5n
  let points[10] = next + 0.6n
  let points[12] = next + 0.7n
  let points[14] = next + 0.8n
  alter vsto pwl = points

  delete all
  let stop_at = first + 90n
  stop when time > $&stop_at
  resume

  * the decision 90 ns into the slot
  let read_at = first + 90n
  * a measured time keeps 7 digits, so only the difference is measured
  let interval = -1
  meas tran interval trig v(start) val=$&half rise=1 td=$&first targ v(stop) val=$&half rise=1 td=$&first
  let failed = failed + (interval eq -1)
  let placement = interval - probe
  let placed_sum = placed_sum + placement
  let placed_least = (placement lt placed_least) * placement + (placement ge placed_least) * placed_least
  let placed_most = (placement gt placed_most) * placement + (placement le placed_most) * placed_most

  * Q_k before this STOP (the last decision, held) and after it
  let was = -1
  let q = -1
  let before = first + 1n
  meas tran was find v($qk) at=$&before
  meas tran q find v($qk) at=$&read_at
  let failed = failed + (was eq -1) + (q eq -1)
  let is_set = q gt half

  * STOP to Q_k, where Q_k rises: at the latest STOP that set it and at
  * the slowest probe
  if is_set * (was lt half)
    let delay = -1
    meas tran delay trig v(stop) val=$&half rise=1 td=$&first targ v($qk) val=$&half rise=1 td=$&first
    let failed = failed + (delay eq -1)
    if probe gt decided_probe
      let decided = delay
      let decided_probe = probe
    end
    let slowest = (delay gt slowest) * delay + (delay le slowest) * slowest
  end
  if is_set
    let high = probe
  else
    let low = probe
  end

  let b = b + 1
  if b gt 1
    let narrow = (high - low) lt final
  end
  if failed gt 0
    let narrow = 1
  end
  if b ge batches
    let narrow = 1
  end
end

* a bracket end that no probe moved: every probe read the same, and the
* edge may lie outside the bracket
if low eq first_low
  echo "edge $&k on range $&side: Q$&k set at every probe"
  let failed = failed + 1
end
if high eq first_high
  echo "edge $&k on range $&side: Q$&k clear at every probe"
  let failed = failed + 1
end
if decided le 0
  echo "edge $&k on range $&side: Q$&k never rose from low"
  let failed = failed + 1
end

* ----------------------------------------------------------------------------
* Bracket for the bench script
* ----------------------------------------------------------------------------
* One line: range (0 low, 1 high), edge, bracket low and high end, the mean
* STOP placement error and its spread, the conversions, and STOP to Q_k
* where Q_k rose, at the latest STOP that set it and at the slowest probe,
* times in ps.
* The bench script checks the final width.
if failed eq 0
  echo "range edge below_ps above_ps placed_ps spread_ps batches decided_ps slowest_ps" > model_bisect.txt
  let placed_ps = placed_sum / b * 1e12
  let spread_ps = (placed_most - placed_least) * 1e12
  let decided_ps = decided * 1e12
  let slowest_ps = slowest * 1e12
  let below_ps = low * 1e12
  let above_ps = high * 1e12
  echo "$&side $&k $&below_ps $&above_ps $&placed_ps $&spread_ps $&b $&decided_ps $&slowest_ps" >> model_bisect.txt
  echo "end 1" >> model_bisect.txt
else
  echo "model bisection failed in $&failed checks"
end
.endc
.end
