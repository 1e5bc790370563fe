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

cw_mid0  mid0  VSS 1.5f
cw_mid1  mid1  VSS 1.5f
cw_mid2  mid2  VSS 1.5f
cw_mid3  mid3  VSS 1.5f
cw_mid4  mid4  VSS 1.5f
cw_mid5  mid5  VSS 1.5f
cw_mid6  mid6  VSS 1.5f
cw_mid7  mid7  VSS 1.5f
cw_mid8  mid8  VSS 1.5f
cw_mid9  mid9  VSS 1.5f
cw_mid10 mid10 VSS 1.5f
cw_mid11 mid11 VSS 1.5f
cw_mid12 mid12 VSS 1.5f
cw_mid13 mid13 VSS 1.5f
cw_mid14 mid14 VSS 1.5f
cw_mid15 mid15 VSS 1.5f
cw_mid16 mid16 VSS 1.5f

cw_tap0  tap0  VSS 1.5f
cw_tap1  tap1  VSS 1.5f
cw_tap2  tap2  VSS 1.5f
cw_tap3  tap3  VSS 1.5f
cw_tap4  tap4  VSS 1.5f
cw_tap5  tap5  VSS 1.5f
cw_tap6  tap6  VSS 1.5f
cw_tap7  tap7  VSS 1.5f
cw_tap8  tap8  VSS 1.5f
cw_tap9  tap9  VSS 1.5f
cw_tap10 tap10 VSS 1.5f
cw_tap11 tap11 VSS 1.5f
cw_tap12 tap12 VSS 1.5f
cw_tap13 tap13 VSS 1.5f
cw_tap14 tap14 VSS 1.5f
cw_tap15 tap15 VSS 1.5f
cw_tap16 tap16 VSS 1.5f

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
