* ============================================================================
* tdc_bank.sp    STOP buffer and seventeen sampling flip-flops
* ============================================================================

.subckt tdc_bank VDD VSS STOP
+ MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11 MID12 MID13 MID14 MID15 MID16
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* ----------------------------------------------------------------------------
* STOP buffer
* ----------------------------------------------------------------------------
XMBP  STOPB STOP  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ drives three branch gates
XMBN  STOPB STOP  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Clock fan-out
* ----------------------------------------------------------------------------
* Three equal branches, each driving six clock pins.
XMC1P CK1   STOPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78 ps=7.78  $ six clock pins
XMC1N CK1   STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18 ps=4.18
XMC2P CK2   STOPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78 ps=7.78  $ six clock pins
XMC2N CK2   STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18 ps=4.18
XMC3P CK3   STOPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.6  l=0.15 ad=1.044  as=1.044  pd=7.78 ps=7.78  $ six clock pins
XMC3N CK3   STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18 ps=4.18

* ----------------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------------
* FF0 and FF16 are dummies on element 0's and element 16's nodes, clocked
* like the rest, so that the end taps are loaded and kicked back as every
* inner tap. FFL only loads CK3 to six pins; its inputs sit at VDD, where
* the PMOS pair is off.
XFF0  VDD VSS CK1 TAP0  MID0  QD0 QBD0 tdc_saff
XFF1  VDD VSS CK1 TAP1  MID1  Q1  QB1  tdc_saff
XFF2  VDD VSS CK1 TAP2  MID2  Q2  QB2  tdc_saff
XFF3  VDD VSS CK1 TAP3  MID3  Q3  QB3  tdc_saff
XFF4  VDD VSS CK1 TAP4  MID4  Q4  QB4  tdc_saff
XFF5  VDD VSS CK1 TAP5  MID5  Q5  QB5  tdc_saff
XFF6  VDD VSS CK2 TAP6  MID6  Q6  QB6  tdc_saff
XFF7  VDD VSS CK2 TAP7  MID7  Q7  QB7  tdc_saff
XFF8  VDD VSS CK2 TAP8  MID8  Q8  QB8  tdc_saff
XFF9  VDD VSS CK2 TAP9  MID9  Q9  QB9  tdc_saff
XFF10 VDD VSS CK2 TAP10 MID10 Q10 QB10 tdc_saff
XFF11 VDD VSS CK2 TAP11 MID11 Q11 QB11 tdc_saff
XFF12 VDD VSS CK3 TAP12 MID12 Q12 QB12 tdc_saff
XFF13 VDD VSS CK3 TAP13 MID13 Q13 QB13 tdc_saff
XFF14 VDD VSS CK3 TAP14 MID14 Q14 QB14 tdc_saff
XFF15 VDD VSS CK3 TAP15 MID15 Q15 QB15 tdc_saff
XFF16 VDD VSS CK3 TAP16 MID16 QD16 QBD16 tdc_saff
XFFL  VDD VSS CK3 VDD   VDD   QDL QBDL tdc_saff

.ends tdc_bank
