whole converter, first and last code edges bisected at Q1 and Q15
* ============================================================================
* model.sp    first and last code edges of the whole converter
* ============================================================================
* The transistor side of the model bench (benches/model.py writes
* model_brackets.inc and runs this deck). The encoder is left out and Q1
* and Q15 are read directly, since d_cosim runs once in an ngspice session.
* A run of the deck searches one range (benches/model.py runs the two
* ranges at once, each in its own folder). It is one transient with one
* conversion every 100 ns and a pause after each batch of two to place the
* next STOPs. The first two batches probe a guide width below and then
* above the model's edge, and each later batch halves both brackets once,
* until both are narrower than the final width. A bracket end that no
* probe has moved means an edge outside the bracket, and the search fails.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* predicted edges, bracket, guide and final widths, the most batches and
* the range searched (run_side, 0 low and 1 high), as .csparam lines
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
* VSTO is rewritten at every pause with the next batch's two pulses and one
* corner 0.5 ns before the batch after it: a source books its next corner
* as a breakpoint and reads new corners only once that time is reached, so
* every moved pulse must lie after a corner booked before the pause.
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
* Brackets of the range searched, one transient
* ----------------------------------------------------------------------------
* side 0 is RANGE low, side 1 RANGE high; index 0 is edge 1, index 1 edge 15
let level = @vdd[dc]
let half = level / 2
let t_first = 0.2u
let slot = 100n
let failed = 0
let side = run_side
let centre = vector(4)
let centre[0] = low_1
let centre[1] = low_15
let centre[2] = high_1
let centre[3] = high_15
let widths = vector(2)
let widths[0] = half_low
let widths[1] = half_high
let guides = vector(2)
let guides[0] = guide_low
let guides[1] = guide_high
let finals = vector(2)
let finals[0] = final_low
let finals[1] = final_high
let low = vector(2)
let high = vector(2)
let first_low = vector(2)
let first_high = vector(2)
let probe = vector(2)
let decided = 0
let decided_probe = -1
let slowest = 0

alterparam range = $&side
reset
delete all
let low[0] = centre[2 * side] - widths[side]
let high[0] = centre[2 * side] + widths[side]
let low[1] = centre[2 * side + 1] - widths[side]
let high[1] = centre[2 * side + 1] + widths[side]
let first_low = low
let first_high = high
let placed_sum = 0
let placed_least = 1
let placed_most = -1
let t_end = t_first + 2 * batches * slot
stop when time > 0.1u
tran 1n $&t_end

let b = 0
let narrow = 0
while narrow eq 0
  let first = t_first + 2 * b * slot

  * the guides either side of the model's edge, then the middles; a guide
  * outside the bracket gives way to the middle
  let j = 0
  while j lt 2
    let probe[j] = (low[j] + high[j]) / 2
    let guide = centre[2 * side + j] + (2 * b - 1) * guides[side]
    if b lt 2
      if guide gt low[j]
        if guide lt high[j]
          let probe[j] = guide
        end
      end
    end
    let j = j + 1
  end

  * pulses, then the corner that the next batch's pulses follow
  let points = vector(24) * 0
  let j = 0
  while j lt 2
    let corner = first + j * slot + 1n + probe[j]
    let points[8 * j] = corner
    let points[8 * j + 2] = corner + 50p
    let points[8 * j + 3] = level
    let points[8 * j + 4] = corner + 5.05n
    let points[8 * j + 5] = level
    let points[8 * j + 6] = corner + 5.1n
    let j = j + 1
  end
  let next = first + 2 * slot
  let points[16] = next + 0.5n
  let points[18] = next + 0.6n
  let points[20] = next + 0.7n
  let points[22] = next + 0.8n
  alter vsto pwl = points

  delete all
  let stop_at = first + slot + 90n
  stop when time > $&stop_at
  resume

  * decisions 90 ns into each slot, Q1 in the first and Q15 in the second
  let j = 0
  while j lt 2
    let slot_from = first + j * slot
    let read_at = slot_from + 90n
    * a measured time keeps 7 digits, so only the difference is measured
    let interval = -1
    meas tran interval trig v(start) val=$&half rise=1 td=$&slot_from targ v(stop) val=$&half rise=1 td=$&slot_from
    let failed = failed + (interval eq -1)
    let placement = interval - probe[j]
    let placed_sum = placed_sum + placement
    let placed_least = (placement lt placed_least) * placement + (placement ge placed_least) * placed_least
    let placed_most = (placement gt placed_most) * placement + (placement le placed_most) * placed_most

    let q = -1
    if j eq 0
      meas tran q find v(q1) at=$&read_at
    else
      meas tran q find v(q15) at=$&read_at
    end
    let failed = failed + (q eq -1)
    let is_set = q gt half

    * STOP to Q15, at the latest STOP that set it and at the slowest probe.
    * Each Q15 slot follows a Q1 slot, whose STOP near edge 1 leaves Q15
    * low, so every set Q15 rises. Q1 stays set from the Q15 slot.
    if is_set * j
      let delay = -1
      meas tran delay trig v(stop) val=$&half rise=1 td=$&slot_from targ v(q15) val=$&half rise=1 td=$&slot_from
      let failed = failed + (delay eq -1)
      if probe[j] gt decided_probe
        let decided = delay
        let decided_probe = probe[j]
      end
      let slowest = (delay gt slowest) * delay + (delay le slowest) * slowest
    end
    if is_set
      let high[j] = probe[j]
    else
      let low[j] = probe[j]
    end
    let j = j + 1
  end

  let b = b + 1
  if b gt 1
    let narrow = (high[0] - low[0] lt finals[side]) * (high[1] - low[1] lt finals[side])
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
let j = 0
while j lt 2
  let k = 1 + 14 * j
  if low[j] eq first_low[j]
    echo "edge $&k on range $&side: Q$&k set at every probe"
    let failed = failed + 1
  end
  if high[j] eq first_high[j]
    echo "edge $&k on range $&side: Q$&k clear at every probe"
    let failed = failed + 1
  end
  let j = j + 1
end

* ----------------------------------------------------------------------------
* Brackets for the bench script
* ----------------------------------------------------------------------------
* Each line: range (0 low, 1 high), edge, bracket low and high end, the
* range's mean STOP placement error and its spread, the range's batches,
* and its STOP to Q15 at the latest STOP that set it and at the slowest
* probe, times in ps.
* The bench script checks the final widths.
if failed eq 0
  echo "range edge below_ps above_ps placed_ps spread_ps batches decided_ps slowest_ps" > model_bisect.txt
  let placed_ps = placed_sum / (2 * b) * 1e12
  let spread_ps = (placed_most - placed_least) * 1e12
  let decided_ps = decided * 1e12
  let slowest_ps = slowest * 1e12
  let j = 0
  while j lt 2
    let k = 1 + 14 * j
    let below_ps = low[j] * 1e12
    let above_ps = high[j] * 1e12
    echo "$&side $&k $&below_ps $&above_ps $&placed_ps $&spread_ps $&b $&decided_ps $&slowest_ps" >> model_bisect.txt
    let j = j + 1
  end
  echo "end 2" >> model_bisect.txt
else
  echo "model bisection failed in $&failed checks"
end
.endc
.end
