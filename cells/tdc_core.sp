* ============================================================================
* tdc_core.sp    whole converter, analog part with wire loads
* ============================================================================

.subckt tdc_core VDD VSS START STOP RANGE
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xref    VDD VSS RANGE iref run tdc_reference
xmirror VDD VSS RANGE iref vbn vbp tdc_mirror

* ----------------------------------------------------------------------------
* Arm latch, line and bank
* ----------------------------------------------------------------------------
xarm  VDD VSS START STOP run arm tdc_arm

xline VDD VSS vbn vbp arm
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_line

xbank VDD VSS STOP
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ tdc_bank

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Metal 1 and 2 at about 0.1 fF/um. Every tap and mid, the dummies' too, runs
* the same 15 um from the line to its flip-flop, so the loads are equal by
* construction. These go once the line and bank are drawn and extracted.
cw_iref  iref  VSS 1f
cw_vbn   vbn   VSS 25f
cw_vbp   vbp   VSS 25f
cw_arm   arm   VSS 3f
cw_run   run   VSS 3f
cw_start START VSS 5f
cw_stop  STOP  VSS 5f
cw_range RANGE VSS 3f

xwires VSS
+ mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15 mid16
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tdc_tap_wires

cw_q1    Q1    VSS 2f
cw_q2    Q2    VSS 2f
cw_q3    Q3    VSS 2f
cw_q4    Q4    VSS 2f
cw_q5    Q5    VSS 2f
cw_q6    Q6    VSS 2f
cw_q7    Q7    VSS 2f
cw_q8    Q8    VSS 2f
cw_q9    Q9    VSS 2f
cw_q10   Q10   VSS 2f
cw_q11   Q11   VSS 2f
cw_q12   Q12   VSS 2f
cw_q13   Q13   VSS 2f
cw_q14   Q14   VSS 2f
cw_q15   Q15   VSS 2f

.ends tdc_core

* ----------------------------------------------------------------------------
* Wires from the line to the bank
* ----------------------------------------------------------------------------
* The line draws none of these, so the line's own bench carries them too.
.subckt tdc_tap_wires VSS
+ MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
cw_mid0  MID0  VSS 1.5f
cw_mid1  MID1  VSS 1.5f
cw_mid2  MID2  VSS 1.5f
cw_mid3  MID3  VSS 1.5f
cw_mid4  MID4  VSS 1.5f
cw_mid5  MID5  VSS 1.5f
cw_mid6  MID6  VSS 1.5f
cw_mid7  MID7  VSS 1.5f
cw_mid8  MID8  VSS 1.5f
cw_mid9  MID9  VSS 1.5f
cw_mid10 MID10 VSS 1.5f
cw_mid11 MID11 VSS 1.5f
cw_mid12 MID12 VSS 1.5f
cw_mid13 MID13 VSS 1.5f
cw_mid14 MID14 VSS 1.5f
cw_mid15 MID15 VSS 1.5f
cw_mid16 MID16 VSS 1.5f

cw_tap0  TAP0  VSS 1.5f
cw_tap1  TAP1  VSS 1.5f
cw_tap2  TAP2  VSS 1.5f
cw_tap3  TAP3  VSS 1.5f
cw_tap4  TAP4  VSS 1.5f
cw_tap5  TAP5  VSS 1.5f
cw_tap6  TAP6  VSS 1.5f
cw_tap7  TAP7  VSS 1.5f
cw_tap8  TAP8  VSS 1.5f
cw_tap9  TAP9  VSS 1.5f
cw_tap10 TAP10 VSS 1.5f
cw_tap11 TAP11 VSS 1.5f
cw_tap12 TAP12 VSS 1.5f
cw_tap13 TAP13 VSS 1.5f
cw_tap14 TAP14 VSS 1.5f
cw_tap15 TAP15 VSS 1.5f
cw_tap16 TAP16 VSS 1.5f
.ends tdc_tap_wires
