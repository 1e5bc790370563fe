whole converter, every code edge bisected at Q1 to Q15 on both ranges
* ============================================================================
* edges.sp    code edges of the whole converter by STOP bisection
* ============================================================================
* The encoder is left out and each Q_k is read directly, since d_cosim runs
* once in an ngspice session. Conversions come in batches of 15, one a slot.
* On each range two batches scan STOP in steady steps, which brackets every
* edge between two simulated conversions, and each later batch halves the
* bracket of every edge once (slot j of the batch probes edge j + 1). Two
* last batches on each range confirm every edge: STOP 3 ps before it must
* leave Q_k low and 3 ps after it must set Q_k. A decision against the
* bisected edge is listed in confirm.txt and fails the post script, which
* still prints every edge. The transient pauses after each batch to place
* the next STOPs.

.include $ROOT/cells/tdc_core.sp
.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_bank.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Slots are 100 ns apart (10 MS/s) and START rises 1 ns into each. RANGE low
* has 11 batches from t_low, RANGE high 12 batches from t_high, 2 us after
* RANGE rises. The control section repeats these times.
.param t_low   = 2u
.param t_range = 18.6u
.param t_high  = 20.6u
.param slot    = 100n

* ----------------------------------------------------------------------------
* Supply and RANGE
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 PWL(0 0 {t_range} 0 {t_range + 50p} {vdd})
RRNG  range_s range 50

* ----------------------------------------------------------------------------
* START, one pulse in every slot of each range
* ----------------------------------------------------------------------------
VSAL  sa_low  0       PULSE(0 {vdd} {t_low + 1n} 50p 50p 10n {slot} 165)
VSAH  start_s sa_low  PULSE(0 {vdd} {t_high + 1n} 50p 50p 10n {slot} 180)
RSTA  start_s start 50

* ----------------------------------------------------------------------------
* STOP, 5 ns high
* ----------------------------------------------------------------------------
* VSCL clears the arm latch, which may settle armed at the operating point.
* VSTO is rewritten at every pause with the next batch's pulses and one
* corner 0.5 ns before the batch after it. A source books its next corner
* as a breakpoint and arms a new one only once that time is reached, so
* every moved pulse must lie after a corner booked before the pause.
VSCL  so_clr  0       PWL(0.5n 0 0.55n {vdd} 5.55n {vdd} 5.6n 0)
VSTO  stop_s  so_clr  PWL({t_low + 0.5n} 0 {t_low + 0.6n} 0)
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
* ngspice's default solver. At the default truncation control (trtol 7)
* the line's run of 2 ns on RANGE low takes about 40 time points and a
* tap's crossing moved by up to 37 ps from slot to slot at one STOP. With
* trtol 1 it moved by up to 10 ps on RANGE high; with trtol 1 and reltol
* 3e-4 by at most 1.2 ps (design note on the edges bench's time steps).
.options klu trtol=1 reltol=3e-4

.control
set num_threads=1
save v(start) v(stop) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* ----------------------------------------------------------------------------
* Schedule and search
* ----------------------------------------------------------------------------
* side 0 is RANGE low, side 1 RANGE high
let t_low = 2u
let t_high = 20.6u
let slot = 100n
let span = 15 * slot
let batches_low = 11
let batches = 23
let confirm_step = 3p
let scan_first = vector(2) * 0
let scan_step = vector(2)
let scan_step[0] = 100p
let scan_step[1] = 200p
let level = @vdd[dc]
let half = level / 2

let scan = vector(480) * 0
let low = vector(16) * 0
let high = vector(16) * 0
let probe = vector(15) * 0
let edge_low = vector(16) * 0
let edge_high = vector(16) * 0
let failed = 0
let misses = 0
let miss_side = vector(60) * 0
let miss_edge = vector(60) * 0
let miss_stop = vector(60) * 0
let miss_set = vector(60) * 0

* ----------------------------------------------------------------------------
* Run, one pause before each batch
* ----------------------------------------------------------------------------
stop when time > 1u
tran 1n 38.6u

let b = 0
while b lt batches
  let side = b ge batches_low
  let phase = b - side * batches_low
  * the range's last bisection batch, then the two that confirm its edges
  let last_halving = batches_low - 3 + side
  let confirm = (phase gt last_halving) * (phase - last_halving)
  let first = t_low + b * span
  if side eq 1
    let first = t_high + phase * span
  end

  * STOP intervals of this batch
  let j = 0
  while j lt 15
    if phase lt 2
      let probe[j] = scan_first[side] + (15 * phase + j) * scan_step[side]
    else
      let probe[j] = (low[j + 1] + high[j + 1]) / 2
      if confirm eq 1
        let probe[j] = probe[j] - confirm_step
      end
      if confirm eq 2
        let probe[j] = probe[j] + confirm_step
      end
    end
    let j = j + 1
  end

  * pulses, then the corner that the next batch's pulses follow
  let points = vector(128) * 0
  let j = 0
  while j lt 15
    let corner = first + j * slot + 1n + probe[j]
    let points[8 * j] = corner
    let points[8 * j + 2] = corner + 50p
    let points[8 * j + 3] = level
    let points[8 * j + 4] = corner + 5.05n
    let points[8 * j + 5] = level
    let points[8 * j + 6] = corner + 5.1n
    let j = j + 1
  end
  let next = first + span
  if b eq batches_low - 1
    let next = t_high
  end
  let points[120] = next + 0.5n
  let points[122] = next + 0.6n
  let points[124] = next + 0.7n
  let points[126] = next + 0.8n
  alter vsto pwl = points

  delete all
  let stop_at = first + 14 * slot + 90n
  stop when time > $&stop_at
  resume

  * decisions, 90 ns into each slot
  let j = 0
  while j lt 15
    let slot_from = first + j * slot
    let read_at = slot_from + 90n
    * a measured time keeps 7 digits, so only the difference is measured
    let interval = -1
    meas tran interval trig v(start) val=$&half rise=1 td=$&slot_from targ v(stop) val=$&half rise=1 td=$&slot_from
    let failed = failed + (interval eq -1)
    let placement = interval - probe[j]
    let placement_ps = placement * 1e12
    if abs(placement_ps) gt 0.5
      echo "batch $&b slot $&j: STOP placed $&placement_ps ps from its probe"
    end
    if j eq 0
      if phase eq 0
        let placed_least = placement
        let placed_most = placement
        let placed_sum = 0
      end
    end
    let placed_least = (placement lt placed_least) * placement + (placement ge placed_least) * placed_least
    let placed_most = (placement gt placed_most) * placement + (placement le placed_most) * placed_most
    let placed_sum = placed_sum + placement

    if phase lt 2
      foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let q = -1
        meas tran q find v(q$k) at=$&read_at
        let scan[(15 * phase + j) * 16 + $k] = q gt half
      end
    else
      let k = j + 1
      let q = -1
      meas tran q find v(q$&k) at=$&read_at
      let is_set = q gt half
      if confirm eq 0
        if is_set
          let high[k] = probe[j]
        else
          let low[k] = probe[j]
        end
      else
        if is_set ne (confirm eq 2)
          let probe_ps = probe[j] * 1e12
          echo "edge $&k on range $&side: Q$&k is $&is_set with STOP at $&probe_ps ps, against the bisected edge"
          let miss_side[misses] = side
          let miss_edge[misses] = k
          let miss_stop[misses] = probe_ps
          let miss_set[misses] = is_set
          let misses = misses + 1
        end
      end
    end
    let j = j + 1
  end

  * brackets from the scan: the last point below each edge and the first above
  if phase eq 1
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let found = -1
      let bubbles = 0
      let i = 0
      while i lt 30
        let bit = scan[i * 16 + $k]
        if found ge 0
          let bubbles = bubbles + (bit eq 0)
        else
          if bit gt 0
            let found = i
          end
        end
        let i = i + 1
      end
      if found le 0
        echo "edge $k on range $&side: no bracket in the scan"
        let failed = failed + 1
      end
      if bubbles gt 0
        echo "edge $k on range $&side: Q$k falls again in the scan"
        let failed = failed + 1
      end
      let low[$k] = scan_first[side] + (found - 1) * scan_step[side]
      let high[$k] = scan_first[side] + found * scan_step[side]
    end
  end

  * edges after each range's last halving, moved by the mean STOP placement
  * error
  if phase eq last_halving
    let slots = 15 * (phase + 1)
    let placed_mean = placed_sum / slots
    let spread_ps = (placed_most - placed_least) * 1e12
    let width_ps = vecmax(high - low) * 1e12
    echo "range $&side: STOP placement error spread $&spread_ps ps, widest bracket $&width_ps ps"
    let failed = failed + (spread_ps gt 0.5) + (width_ps gt 1)
    if side eq 0
      let edge_low = (low + high) / 2 + placed_mean
    else
      let edge_high = (low + high) / 2 + placed_mean
    end
  end

  if failed eq 0
    let b = b + 1
  else
    echo "edge search failed in $&failed checks at batch $&b"
    let b = batches
  end
end

* ----------------------------------------------------------------------------
* Code edges for the post script, or the inputs for a look at a failure
* ----------------------------------------------------------------------------
if failed gt 0
  set wr_singlescale
  set wr_vecnames
  wrdata edges_inputs.dat v(start) v(stop)
end
if failed eq 0
  echo "code low_ps high_ps" > edges.txt
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let low_ps = edge_low[$k] * 1e12
    let high_ps = edge_high[$k] * 1e12
    echo "$k $&low_ps $&high_ps" >> edges.txt
  end
  echo "end 15" >> edges.txt
  echo "misses $&misses" > confirm.txt
  let i = 0
  while i lt misses
    let miss_range = miss_side[i]
    let miss_k = miss_edge[i]
    let miss_ps = miss_stop[i]
    let miss_q = miss_set[i]
    echo "$&miss_range $&miss_k $&miss_ps $&miss_q" >> confirm.txt
    let i = i + 1
  end
  echo "end $&misses" >> confirm.txt
end
.endc
.end
