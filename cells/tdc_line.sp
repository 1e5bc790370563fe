* ============================================================================
* tdc_line.sp    fifteen-element delay line with end dummies
* ============================================================================

* ----------------------------------------------------------------------------
* Local starving bias
* ----------------------------------------------------------------------------
* The starving units are minimum-length so that their channel charge stays
* small against the charge that a 50 ps stage moves. At L=0.5 the charge held
* in the idle starving devices sets the ramps, and the delay no longer scales
* with I_REF. This block copies 2 I_REF from the mirror's diodes into one
* short-channel unit diode of each type, so an element needs half the units.
.subckt tdc_linebias VDD VSS VBN VBP VBNL VBPL

XMNC1 VBPL VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as the VBN diode
XMNC2 VBPL VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as the VBN diode
XMPC1 VBNL VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58 ps=8.58  $ same as the VBP diode
XMPC2 VBNL VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58 ps=8.58  $ same as the VBP diode
XMND  VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one starving unit at 2 I_REF
XMPD  VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ one starving unit at 2 I_REF

XCN   VBNL VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ holds VBNL while the line switches
XCP   VDD  VBPL sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ holds VBPL while the line switches

.ends tdc_linebias

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
.subckt tdc_line VDD VSS VBN VBP ARM
+ MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15

* ----------------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------------
XB   VDD VSS VBN VBP VBNL VBPL tdc_linebias

* ----------------------------------------------------------------------------
* Element 0, drive balancing
* ----------------------------------------------------------------------------
* Element 0 turns the arm latch's sharp edge into a starved ramp, so element 1
* is driven like every other element. Its nodes carry a sampler held in
* precharge, the load that the bank puts on every other tap.
X0   VDD VSS VBNL VBPL ARM   MID0  TAP0  tdc_delay
XS0  VDD VSS VSS TAP0 MID0 QS0 QBS0 tdc_saff

* ----------------------------------------------------------------------------
* Elements 1 to 15
* ----------------------------------------------------------------------------
X1   VDD VSS VBNL VBPL TAP0  MID1  TAP1  tdc_delay
X2   VDD VSS VBNL VBPL TAP1  MID2  TAP2  tdc_delay
X3   VDD VSS VBNL VBPL TAP2  MID3  TAP3  tdc_delay
X4   VDD VSS VBNL VBPL TAP3  MID4  TAP4  tdc_delay
X5   VDD VSS VBNL VBPL TAP4  MID5  TAP5  tdc_delay
X6   VDD VSS VBNL VBPL TAP5  MID6  TAP6  tdc_delay
X7   VDD VSS VBNL VBPL TAP6  MID7  TAP7  tdc_delay
X8   VDD VSS VBNL VBPL TAP7  MID8  TAP8  tdc_delay
X9   VDD VSS VBNL VBPL TAP8  MID9  TAP9  tdc_delay
X10  VDD VSS VBNL VBPL TAP9  MID10 TAP10 tdc_delay
X11  VDD VSS VBNL VBPL TAP10 MID11 TAP11 tdc_delay
X12  VDD VSS VBNL VBPL TAP11 MID12 TAP12 tdc_delay
X13  VDD VSS VBNL VBPL TAP12 MID13 TAP13 tdc_delay
X14  VDD VSS VBNL VBPL TAP13 MID14 TAP14 tdc_delay
X15  VDD VSS VBNL VBPL TAP14 MID15 TAP15 tdc_delay

* ----------------------------------------------------------------------------
* Dummy element 16 and its load
* ----------------------------------------------------------------------------
* Element 17 stands in for the next element's input, so element 16 and
* through it TAP15 see the same load as every inner element.
X16  VDD VSS VBNL VBPL TAP15 MID16 TAP16 tdc_delay
XS16 VDD VSS VSS TAP16 MID16 QS16 QBS16 tdc_saff
X17  VDD VSS VBNL VBPL TAP16 MID17 TAP17 tdc_delay

.ends tdc_line
