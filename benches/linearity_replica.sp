tdc linearity, part 2: flip-flop time offsets on a replica
* ============================================================================
* linearity_replica.sp    flip-flop time offsets by a search on a replica
* ============================================================================
* The second of the two decks of the linearity bench (benches/linearity.py
* runs them). Each flip-flop's time offset from the TAP/MID crossing that it
* samples, found on a replica built from the converter's own cells.

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_bank.sp
* The replica's line elements and line bias are the line's own cells, which
* the drawn line holds flat.
.include $ROOT/cells/tdc_linebias.sp
.include $ROOT/cells/tdc_delay.sp

* ============================================================================
* Input load of an unclocked flip-flop
* ============================================================================
* Each pre-element's output carries the input of a flip-flop that is never
* clocked, as flip-flop k-1 loads element k-1 of the line. With CLK at VSS a
* tdc_saff holds CLKB high, and its reset devices hold TAIL1, DP and DN at
* VSS: its input pair, off, is all that its inputs see. This subcircuit is
* that pair, the sizes of XMIP and XMIN in cells/tdc_saff.sp (a test compares
* them), with their drains and sources at VSS. It stands for 14 flip-flops
* of 39 devices each, which took a fifth to a quarter of the replica's run
* time.
.subckt tdc_saff_input VDD VSS INP INN
XMIP  VSS   INP   VSS   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input, off
XMIN  VSS   INN   VSS   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input, off
.ends tdc_saff_input

* ============================================================================
* Parameters
* ============================================================================
.param range = 0

* KLU solves the matrix several times faster than ngspice's default solver.
* Tight truncation control keeps the active edges finely stepped while the
* idle stretches take 50 ps steps.
.options klu trtol=1

* ============================================================================
* Supply
* ============================================================================
VDD    vdd     0 {vdd}
VSS    vss     0 0
VRANGE range_s 0 {range*vdd}
RRANGE range_s range 50

* ============================================================================
* Flip-flop offset replica
* ============================================================================
* An independent draw of the same cells: its own reference, mirror and line
* bias, and fifteen channels, each a launch source, a pre-element, the
* element that flip-flop k samples and a load element. Under mismatch the
* replica's offsets are a fair sample of a converter's, not the offsets of
* the converter of the first deck.
XRREF vdd vss range irefr runr tdc_reference
XRMIR vdd vss range irefr vbnr vbpr tdc_mirror
XRLB  vdd vss vbnr vbpr vbnlr vbplr tdc_linebias

* The control section sets the clock and every launch before each run.
VCLK  clk_s 0 PULSE(0 {vdd} 1n 50p 50p 1n 3n)
RCLK  clk_s clk 50

VL1  launch_s1 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL1  launch_s1 launch1 50
XRP1  vdd vss vbnlr vbplr launch1 rpmid1 rptap1 tdc_delay
* bank flip-flop 0 loads this pre-element
XRE1  vdd vss vbnlr vbplr rptap1 rmid1 rtap1 tdc_delay
XRL1  vdd vss vbnlr vbplr rtap1 rlmid1 rltap1 tdc_delay

VL2  launch_s2 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL2  launch_s2 launch2 50
XRP2  vdd vss vbnlr vbplr launch2 rpmid2 rptap2 tdc_delay
XRD2  vdd vss rptap2 rpmid2 tdc_saff_input
XRE2  vdd vss vbnlr vbplr rptap2 rmid2 rtap2 tdc_delay
XRL2  vdd vss vbnlr vbplr rtap2 rlmid2 rltap2 tdc_delay

VL3  launch_s3 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL3  launch_s3 launch3 50
XRP3  vdd vss vbnlr vbplr launch3 rpmid3 rptap3 tdc_delay
XRD3  vdd vss rptap3 rpmid3 tdc_saff_input
XRE3  vdd vss vbnlr vbplr rptap3 rmid3 rtap3 tdc_delay
XRL3  vdd vss vbnlr vbplr rtap3 rlmid3 rltap3 tdc_delay

VL4  launch_s4 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL4  launch_s4 launch4 50
XRP4  vdd vss vbnlr vbplr launch4 rpmid4 rptap4 tdc_delay
XRD4  vdd vss rptap4 rpmid4 tdc_saff_input
XRE4  vdd vss vbnlr vbplr rptap4 rmid4 rtap4 tdc_delay
XRL4  vdd vss vbnlr vbplr rtap4 rlmid4 rltap4 tdc_delay

VL5  launch_s5 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL5  launch_s5 launch5 50
XRP5  vdd vss vbnlr vbplr launch5 rpmid5 rptap5 tdc_delay
XRD5  vdd vss rptap5 rpmid5 tdc_saff_input
XRE5  vdd vss vbnlr vbplr rptap5 rmid5 rtap5 tdc_delay
XRL5  vdd vss vbnlr vbplr rtap5 rlmid5 rltap5 tdc_delay

VL6  launch_s6 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL6  launch_s6 launch6 50
XRP6  vdd vss vbnlr vbplr launch6 rpmid6 rptap6 tdc_delay
XRD6  vdd vss rptap6 rpmid6 tdc_saff_input
XRE6  vdd vss vbnlr vbplr rptap6 rmid6 rtap6 tdc_delay
XRL6  vdd vss vbnlr vbplr rtap6 rlmid6 rltap6 tdc_delay

VL7  launch_s7 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL7  launch_s7 launch7 50
XRP7  vdd vss vbnlr vbplr launch7 rpmid7 rptap7 tdc_delay
XRD7  vdd vss rptap7 rpmid7 tdc_saff_input
XRE7  vdd vss vbnlr vbplr rptap7 rmid7 rtap7 tdc_delay
XRL7  vdd vss vbnlr vbplr rtap7 rlmid7 rltap7 tdc_delay

VL8  launch_s8 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL8  launch_s8 launch8 50
XRP8  vdd vss vbnlr vbplr launch8 rpmid8 rptap8 tdc_delay
XRD8  vdd vss rptap8 rpmid8 tdc_saff_input
XRE8  vdd vss vbnlr vbplr rptap8 rmid8 rtap8 tdc_delay
XRL8  vdd vss vbnlr vbplr rtap8 rlmid8 rltap8 tdc_delay

VL9  launch_s9 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL9  launch_s9 launch9 50
XRP9  vdd vss vbnlr vbplr launch9 rpmid9 rptap9 tdc_delay
XRD9  vdd vss rptap9 rpmid9 tdc_saff_input
XRE9  vdd vss vbnlr vbplr rptap9 rmid9 rtap9 tdc_delay
XRL9  vdd vss vbnlr vbplr rtap9 rlmid9 rltap9 tdc_delay

VL10 launch_s10 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL10 launch_s10 launch10 50
XRP10 vdd vss vbnlr vbplr launch10 rpmid10 rptap10 tdc_delay
XRD10 vdd vss rptap10 rpmid10 tdc_saff_input
XRE10 vdd vss vbnlr vbplr rptap10 rmid10 rtap10 tdc_delay
XRL10 vdd vss vbnlr vbplr rtap10 rlmid10 rltap10 tdc_delay

VL11 launch_s11 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL11 launch_s11 launch11 50
XRP11 vdd vss vbnlr vbplr launch11 rpmid11 rptap11 tdc_delay
XRD11 vdd vss rptap11 rpmid11 tdc_saff_input
XRE11 vdd vss vbnlr vbplr rptap11 rmid11 rtap11 tdc_delay
XRL11 vdd vss vbnlr vbplr rtap11 rlmid11 rltap11 tdc_delay

VL12 launch_s12 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL12 launch_s12 launch12 50
XRP12 vdd vss vbnlr vbplr launch12 rpmid12 rptap12 tdc_delay
XRD12 vdd vss rptap12 rpmid12 tdc_saff_input
XRE12 vdd vss vbnlr vbplr rptap12 rmid12 rtap12 tdc_delay
XRL12 vdd vss vbnlr vbplr rtap12 rlmid12 rltap12 tdc_delay

VL13 launch_s13 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL13 launch_s13 launch13 50
XRP13 vdd vss vbnlr vbplr launch13 rpmid13 rptap13 tdc_delay
XRD13 vdd vss rptap13 rpmid13 tdc_saff_input
XRE13 vdd vss vbnlr vbplr rptap13 rmid13 rtap13 tdc_delay
XRL13 vdd vss vbnlr vbplr rtap13 rlmid13 rltap13 tdc_delay

VL14 launch_s14 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL14 launch_s14 launch14 50
XRP14 vdd vss vbnlr vbplr launch14 rpmid14 rptap14 tdc_delay
XRD14 vdd vss rptap14 rpmid14 tdc_saff_input
XRE14 vdd vss vbnlr vbplr rptap14 rmid14 rtap14 tdc_delay
XRL14 vdd vss vbnlr vbplr rtap14 rlmid14 rltap14 tdc_delay

VL15 launch_s15 0 PULSE(0 {vdd} 0.4n 50p 50p 1.2n 3n)
RL15 launch_s15 launch15 50
XRP15 vdd vss vbnlr vbplr launch15 rpmid15 rptap15 tdc_delay
XRD15 vdd vss rptap15 rpmid15 tdc_saff_input
XRE15 vdd vss vbnlr vbplr rptap15 rmid15 rtap15 tdc_delay
XRL15 vdd vss vbnlr vbplr rtap15 rlmid15 rltap15 tdc_delay

XRB vdd vss clk
+ rpmid1 rmid1 rmid2 rmid3 rmid4 rmid5 rmid6 rmid7 rmid8 rmid9 rmid10 rmid11 rmid12 rmid13 rmid14 rmid15 rlmid15
+ rptap1 rtap1 rtap2 rtap3 rtap4 rtap5 rtap6 rtap7 rtap8 rtap9 rtap10 rtap11 rtap12 rtap13 rtap14 rtap15 rltap15
+ rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 tdc_bank

* ============================================================================
* Runs
* ============================================================================
* One transient a range, for the ranges from first_level to last_level
* (0 low, 1 high; .csparam lines that the bench script puts in front).
* Each replica period launches every channel once and clocks
* the replica bank once. The first period launches every channel at the same
* lead and measures its propagation from launch to its TAP/MID crossing; the
* second probes each channel at that propagation plus the expected offset,
* so that a die whose replica bias is slow is searched around its own
* crossings. After every later period each channel's next launch moves by
* the search step, later where its flip-flop read 1 and earlier where it
* read 0, and the step halves: seven steps from 64 ps end at 1 ps, and
* reach 127 ps either side of the expected offset. The offsets found over
* the three corners and 30 seeds (-274 to -160 ps) lie within 57 ps of the
* expected -217 ps. Each period's decision is
* read 1.2 ns after its clock, before the earliest next launch.
* The reference and the replica loops of the line bias each have more than
* one operating point; these hints hold ngspice at the working ones (the
* reference near its typical-corner values, which scale with the supply).
.nodeset v(irefr)={0.44*vdd} v(vbpr)={vdd-0.75} v(runr)={vdd}
.nodeset v(xrref.pgate)={vdd-0.7} v(xrref.ngate)={0.78*vdd} v(xrref.xcore.vres)={0.37*vdd}
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xrlb.drainn)={vdd/2} v(xrlb.drainp)={vdd/2} v(vbnlr)=1.0 v(vbplr)={vdd-1.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vbnr vbpr clk rmid1 rtap1 rq1 rmid2 rtap2 rq2 rmid3 rtap3 rq3 rmid4 rtap4 rq4 rmid5 rtap5 rq5 rmid6 rtap6 rq6 rmid7 rtap7 rq7 rmid8 rtap8 rq8 rmid9 rtap9 rq9 rmid10 rtap10 rq10 rmid11 rtap11 rq11 rmid12 rtap12 rq12 rmid13 rtap13 rq13 rmid14 rtap14 rq14 rmid15 rtap15 rq15

* search shape
let periods    = 9
let tper       = 3n
let tclk       = 1n
let first_lead = 0.6n
let expected   = -217p
let first_step = 64p
let read_after = 1.2n

let tstop = periods * tper
let supply = @vdd[dc]
let half = supply / 2
let level = first_level
while level le last_level
  alterparam range=$&level
  reset
  let clock = vector(7) * 0
  let clock[1] = supply
  let clock[2] = tclk
  let clock[3] = 50p
  let clock[4] = 50p
  let clock[5] = 1n
  let clock[6] = tper
  alter vclk pulse = clock

  let lead = vector(16) * 0 + first_lead
  let step = first_step
  let period = -1
  while period lt periods - 1
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if period eq 0
        meas tran cross$k when v(rtap$k)=v(rmid$k) rise=1
        let lead[$k] = cross$k - (tclk - first_lead) + expected
      end
      if period gt 0
        let q = v(rq$k)
        if q[length(q) - 1] gt half
          let lead[$k] = lead[$k] - step
        else
          let lead[$k] = lead[$k] + step
        end
      end
      let launch = vector(7) * 0
      let launch[1] = supply
      let launch[2] = (period + 1) * tper + tclk - lead[$k]
      let launch[3] = 50p
      let launch[4] = 50p
      let launch[5] = 1.2n
      let launch[6] = tper
      set source = vl$k
      alter $source pulse = launch
    end
    if period gt 0
      let step = step / 2
    end
    if period ge 0
      delete all
    end

    if period lt periods - 2
      let pause = (period + 1) * tper + tclk + read_after
      stop when time > $&pause
    end
    if period lt 0
      tran 50p $&tstop
    else
      resume
    end
    let period = period + 1
  end

  if level eq 0
    wrdata replica_low.dat vbnr vbpr clk rmid1 rtap1 rq1 rmid2 rtap2 rq2 rmid3 rtap3 rq3 rmid4 rtap4 rq4 rmid5 rtap5 rq5 rmid6 rtap6 rq6 rmid7 rtap7 rq7 rmid8 rtap8 rq8 rmid9 rtap9 rq9 rmid10 rtap10 rq10 rmid11 rtap11 rq11 rmid12 rtap12 rq12 rmid13 rtap13 rq13 rmid14 rtap14 rq14 rmid15 rtap15 rq15
  else
    wrdata replica_high.dat vbnr vbpr clk rmid1 rtap1 rq1 rmid2 rtap2 rq2 rmid3 rtap3 rq3 rmid4 rtap4 rq4 rmid5 rtap5 rq5 rmid6 rtap6 rq6 rmid7 rtap7 rq7 rmid8 rtap8 rq8 rmid9 rtap9 rq9 rmid10 rtap10 rq10 rmid11 rtap11 rq11 rmid12 rtap12 rq12 rmid13 rtap13 rq13 rmid14 rtap14 rq14 rmid15 rtap15 rq15
  end
  let level = level + 1
end
.endc
.end
