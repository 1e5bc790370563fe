* ============================================================================
* tdc_line.sp    fifteen-element delay line with end dummies
* ============================================================================

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
.subckt tdc_line VDD VSS VBN VBP ARM
+ MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16

* ----------------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------------
XB   VDD VSS VBN VBP VBNL VBPL tdc_linebias

* ----------------------------------------------------------------------------
* Element 0, drive balancing
* ----------------------------------------------------------------------------
* Element 0 turns the arm latch's sharp edge into a starved ramp, so element 1
* is driven like every other element. The bank's dummy flip-flop loads its
* nodes as every other tap is loaded.
X0   VDD VSS VBNL VBPL ARM   MID0  TAP0  tdc_delay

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
* through it TAP15 see the same load as every inner element. The bank's
* second dummy flip-flop sits on element 16's nodes.
X16  VDD VSS VBNL VBPL TAP15 MID16 TAP16 tdc_delay
X17  VDD VSS VBNL VBPL TAP16 MID17 TAP17 tdc_delay

.ends tdc_line
