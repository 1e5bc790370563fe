bias reference loop gains, both ranges
* ============================================================================
* loop.sp    positive and local loop gains of the reference
* ============================================================================
* Each loop is opened by a large inductor, which keeps it closed at DC, and
* driven through a large capacitor. The breaks sit on gates, so the far side
* draws no current, and the near side carries a copy of the gate load. The
* copies must be kept equal to MP2, MP3 and MN2 of tdc_reference_core.

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp

* ----------------------------------------------------------------------------
* Supply and range
* ----------------------------------------------------------------------------
VDD   vdd     0 {vdd}
VRNG  range_s 0 0
RRNG  range_s range 50

* ----------------------------------------------------------------------------
* Positive loop, open between the PMOS diode and mirror gates
* ----------------------------------------------------------------------------
xpos  vdd 0 range iref_p diode_p mirror_p gate_p gate_p run_p tdc_reference_core
xmirp vdd 0 range iref_p vbn_p vbp_p tdc_mirror
RARMP arm_p 0 50
xlinep vdd 0 vbn_p vbp_p arm_p
+ mid_p0 mid_p1 mid_p2 mid_p3 mid_p4 mid_p5 mid_p6 mid_p7 mid_p8 mid_p9 mid_p10 mid_p11 mid_p12 mid_p13 mid_p14 mid_p15 mid_p16
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tap_p16
+ tdc_line

LBP   diode_p mirror_p 1G
CIP   mirror_p inject_p 1
VIP   inject_p 0 DC 0 AC 1

* MP2 and MP3 copies, drains held at their closed-loop voltages
XCP2a drain2_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCP2b drain2_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCP3a drain3_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCP3b drain3_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
VDP2  drain2_p 0 1
VDP3  drain3_p 0 1

* ----------------------------------------------------------------------------
* Local loop, open at the MN2 gate
* ----------------------------------------------------------------------------
xneg  vdd 0 range iref_n pgate_n pgate_n drive_n gate_n run_n tdc_reference_core
xmirn vdd 0 range iref_n vbn_n vbp_n tdc_mirror
RARMN arm_n 0 50
xlinen vdd 0 vbn_n vbp_n arm_n
+ mid_n0 mid_n1 mid_n2 mid_n3 mid_n4 mid_n5 mid_n6 mid_n7 mid_n8 mid_n9 mid_n10 mid_n11 mid_n12 mid_n13 mid_n14 mid_n15 mid_n16
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16
+ tdc_line

LBN   drive_n gate_n 1G
CIN   gate_n inject_n 1
VIN   inject_n 0 DC 0 AC 1

* MN2 copy, drain and source held at their closed-loop voltages
XCN2  drain2_n drive_n source2_n 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
VDN2  drain2_n  0 1
VSN2  source2_n 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save diode_p mirror_p gate_p iref_p xpos.vres pgate_n drive_n gate_n xneg.vres
let supply = @vdd[dc]

foreach level 0 1
  let high = $level * $&supply
  alter vrng dc = $&high

  * closed-loop bias, checked before the copies are set
  op
  let diode = v(diode_p)
  let drive = v(gate_p)
  let output = v(iref_p)
  let pgate = v(pgate_n)
  let source = v(xneg.vres)
  let started = v(xpos.vres)
  if started lt 0.2 or source lt 0.2
    echo "ERROR: reference did not start, MN1 gates at $&started and $&source V"
    quit 1
  end
  alter vdp2 dc = $&drive
  alter vdp3 dc = $&output
  alter vdn2 dc = $&pgate
  alter vsn2 dc = $&source

  ac dec 20 1 10G
  let positive = v(diode_p) / v(mirror_p)
  let local = -v(drive_n) / v(gate_n)
  let positive_re = real(positive)
  let positive_im = imag(positive)
  let local_re = real(local)
  let local_im = imag(local)
  if $level = 0
    wrdata loop_low.txt positive_re positive_im local_re local_im
  else
    wrdata loop_high.txt positive_re positive_im local_re local_im
  end
end
.endc

.end
