* ============================================================================
* tdc_linebias.sp    local starving bias of the delay line
* ============================================================================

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
