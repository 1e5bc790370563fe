bias reference and line bias loop gains, both ranges
* ============================================================================
* loop.sp    reference and line bias loop gains
* ============================================================================
* Each loop is opened by a large inductor, which keeps it closed at DC, and
* driven through a large capacitor. The breaks sit on gates, so the far side
* draws no current, and the near side carries a copy of the gate load. The
* copies must be kept equal to MP2, MP3 and MN2 of tdc_reference_core and to
* the replica units of tdc_linebias. Each loop has a chain of its own, so that
* one sweep drives every loop without one injection reaching another.

.include $ROOT/cells/tdc_reference.sp
.include $ROOT/cells/tdc_line.sp
.include $ROOT/cells/tdc_linebias.sp
.include $ROOT/cells/tdc_delay.sp

* ----------------------------------------------------------------------------
* The line's load on its own bias
* ----------------------------------------------------------------------------
* The drawn line is simulated from its flat extraction, in which the line
* bias has no resistor left to open. The two line bias loops are therefore
* built from the line's own cells: the line bias, the eighteen elements of
* the line at rest (input low) on VBNL and VBPL, and the wiring that the
* extraction of the drawn line puts on those two nets (the sum of the
* extracted capacitors on each, 167.7 and 205.4 fF at commit a683e2b,
* rounded).
.subckt tdc_line_load VDD VSS VBNL VBPL
X0  VDD VSS VBNL VBPL VSS m0  t0  tdc_delay
X1  VDD VSS VBNL VBPL VSS m1  t1  tdc_delay
X2  VDD VSS VBNL VBPL VSS m2  t2  tdc_delay
X3  VDD VSS VBNL VBPL VSS m3  t3  tdc_delay
X4  VDD VSS VBNL VBPL VSS m4  t4  tdc_delay
X5  VDD VSS VBNL VBPL VSS m5  t5  tdc_delay
X6  VDD VSS VBNL VBPL VSS m6  t6  tdc_delay
X7  VDD VSS VBNL VBPL VSS m7  t7  tdc_delay
X8  VDD VSS VBNL VBPL VSS m8  t8  tdc_delay
X9  VDD VSS VBNL VBPL VSS m9  t9  tdc_delay
X10 VDD VSS VBNL VBPL VSS m10 t10 tdc_delay
X11 VDD VSS VBNL VBPL VSS m11 t11 tdc_delay
X12 VDD VSS VBNL VBPL VSS m12 t12 tdc_delay
X13 VDD VSS VBNL VBPL VSS m13 t13 tdc_delay
X14 VDD VSS VBNL VBPL VSS m14 t14 tdc_delay
X15 VDD VSS VBNL VBPL VSS m15 t15 tdc_delay
X16 VDD VSS VBNL VBPL VSS m16 t16 tdc_delay
X17 VDD VSS VBNL VBPL VSS m17 t17 tdc_delay
CWN VBNL VSS 168f
CWP VBPL VSS 205f
.ends tdc_line_load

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

* ----------------------------------------------------------------------------
* Line bias NMOS loop, open at the replica gate
* ----------------------------------------------------------------------------
* The replica gate joins VBNL through the resistor XRGN, which the control
* section opens, so the inductor alone closes the loop.
xrefbn vdd 0 range iref_bn run_bn tdc_reference
xmirbn vdd 0 range iref_bn vbn_bn vbp_bn tdc_mirror
xlbbn   vdd 0 vbn_bn vbp_bn vbnl_bn vbpl_bn tdc_linebias
xloadbn vdd 0 vbnl_bn vbpl_bn tdc_line_load

LBBN  vbnl_bn xlbbn.gaten 1G
CIBN  xlbbn.gaten inject_bn 1
VIBN  inject_bn 0 DC 0 AC 1

* NMOS replica array copy, drain held at its closed-loop voltage
XCRN11 drainr_bn vbnl_bn copyn11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN12 copyn11   vbnl_bn copyn12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN13 copyn12   vbnl_bn 0       0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN21 drainr_bn vbnl_bn copyn21 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN22 copyn21   vbnl_bn copyn22 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN23 copyn22   vbnl_bn 0       0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN31 drainr_bn vbnl_bn copyn31 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN32 copyn31   vbnl_bn copyn32 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN33 copyn32   vbnl_bn 0       0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VDRN  drainr_bn 0 0.9

* ----------------------------------------------------------------------------
* Line bias PMOS loop, open at the replica gate
* ----------------------------------------------------------------------------
xrefbp vdd 0 range iref_bp run_bp tdc_reference
xmirbp vdd 0 range iref_bp vbn_bp vbp_bp tdc_mirror
xlbbp   vdd 0 vbn_bp vbp_bp vbnl_bp vbpl_bp tdc_linebias
xloadbp vdd 0 vbnl_bp vbpl_bp tdc_line_load

LBBP  vbpl_bp xlbbp.gatep 1G
CIBP  xlbbp.gatep inject_bp 1
VIBP  inject_bp 0 DC 0 AC 1

* PMOS replica array copy, drain held at its closed-loop voltage
XCRP11 drainr_bp vbpl_bp copyp11 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP12 copyp11   vbpl_bp copyp12 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP13 copyp12   vbpl_bp vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP21 drainr_bp vbpl_bp copyp21 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP22 copyp21   vbpl_bp copyp22 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP23 copyp22   vbpl_bp vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP31 drainr_bp vbpl_bp copyp31 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP32 copyp31   vbpl_bp copyp32 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRP33 copyp32   vbpl_bp vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
VDRP  drainr_bp 0 0.9

* Hints for the line bias loops, without which the operating point often
* fails to converge and ngspice falls back to a transient one.
* The line bias gates are hinted at 1.0 V and at 1.1 V below the supply, amid
* their operating points over the three corners and both ranges (0.80 to
* 1.14 V, and 0.77 to 1.25 V below the supply); at 0.55 and 0.45 of the
* supply the slow corner's operating point failed gmin and source stepping.
.nodeset v(xlinep.vbnl)=1.0 v(xlinep.vbpl)={vdd-1.1}
.nodeset v(xlinen.vbnl)=1.0 v(xlinen.vbpl)={vdd-1.1}
.nodeset v(xlbbn.drainn)={vdd/2} v(xlbbn.drainp)={vdd/2} v(vbnl_bn)=1.0 v(vbpl_bn)={vdd-1.1}
.nodeset v(xlbbp.drainn)={vdd/2} v(xlbbp.drainp)={vdd/2} v(vbnl_bp)=1.0 v(vbpl_bp)={vdd-1.1}

* KLU solves the matrix, ac included, faster than ngspice's default solver.
* At tt and ss the operating point of the four loops fails Newton's and gmin
* stepping and is found by source stepping; with no gmin steps ngspice goes
* from Newton's to source stepping. Both together gave the same figures in
* a fifth of the run time at ss_000C_1v70 (44 s against 216 s).
.options klu gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save diode_p mirror_p gate_p iref_p xpos.vres pgate_n drive_n gate_n xneg.vres
save vbnl_bn xlbbn.gaten xlbbn.drainn vbpl_bp xlbbp.gatep xlbbp.drainp
let supply = @vdd[dc]

* open the replica gate resistors, both of their kit elements
alter @r.xlbbn.xrgn.x0.rhead[resistance] = 1e15
alter @r.xlbbn.xrgn.x0.rbody[resistance] = 1e15
alter @r.xlbbp.xrgp.x0.rhead[resistance] = 1e15
alter @r.xlbbp.xrgp.x0.rbody[resistance] = 1e15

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
  let replica_n = v(xlbbn.drainn)
  let replica_p = v(xlbbp.drainp)
  let half = $&supply / 2
  if abs(replica_n - half) gt 0.1 or abs(replica_p - half) gt 0.1
    echo "ERROR: replica drains at $&replica_n and $&replica_p V, not at half the supply"
    quit 1
  end
  alter vdp2 dc = $&drive
  alter vdp3 dc = $&output
  alter vdn2 dc = $&pgate
  alter vsn2 dc = $&source
  alter vdrn dc = $&replica_n
  alter vdrp dc = $&replica_p

  ac dec 20 1 10G
  let positive = v(diode_p) / v(mirror_p)
  let local = -v(drive_n) / v(gate_n)
  let nmos = -v(vbnl_bn) / v(xlbbn.gaten)
  let pmos = -v(vbpl_bp) / v(xlbbp.gatep)
  let positive_re = real(positive)
  let positive_im = imag(positive)
  let local_re = real(local)
  let local_im = imag(local)
  let nmos_re = real(nmos)
  let nmos_im = imag(nmos)
  let pmos_re = real(pmos)
  let pmos_im = imag(pmos)
  if $level = 0
    wrdata loop_low.txt positive_re positive_im local_re local_im nmos_re nmos_im pmos_re pmos_im
  else
    wrdata loop_high.txt positive_re positive_im local_re local_im nmos_re nmos_im pmos_re pmos_im
  end
end
.endc

.end
