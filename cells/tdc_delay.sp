* ============================================================================
* tdc_delay.sp    current-starved delay element
* ============================================================================

* VBN and VBP are the unit diodes of tdc_linebias, so every starving unit
* below carries 3 I_REF.
.subckt tdc_delay VDD VSS VBN VBP IN MID OUT

* ----------------------------------------------------------------------------
* Falling stage, IN to MID
* ----------------------------------------------------------------------------
XMP1   MID  IN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset pull-up, unstarved
XMN1   MID  IN   NS   VSS  sky130_fd_pr__nfet_01v8 w=1.7  l=0.15 ad=0.493  as=0.493  pd=3.98 ps=3.98  $ switch, carries 27 I_REF

* starving units, 27 I_REF
XMN1S0 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S1 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S2 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S3 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S4 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S5 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S6 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S7 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1S8 NS   VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Rising stage, MID to OUT
* ----------------------------------------------------------------------------
XMP2   OUT  MID  PS   VDD  sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986  as=0.986  pd=7.38 ps=7.38  $ switch, carries 27 I_REF
XMN2   OUT  MID  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset pull-down, unstarved

* starving units, 27 I_REF
XMP2S0 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S1 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S2 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S3 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S4 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S5 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S6 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S7 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2S8 PS   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tdc_delay
