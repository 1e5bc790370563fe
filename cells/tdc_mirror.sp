* ============================================================================
* tdc_mirror.sp    NMOS and PMOS bias mirror for the delay line
* ============================================================================

.subckt tdc_mirror VDD VSS RANGE IREF VBN VBP

* ----------------------------------------------------------------------------
* NMOS diode and VBN
* ----------------------------------------------------------------------------
XMN1a IREF IREF VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ VBN diode, W=2 L=0.5 in all
XMN1b IREF IREF VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ VBN diode
XR1   IREF VBN  VSS     sky130_fd_pr__res_high_po_0p35 l=10                                    $ 11 kohm, keeps line kickback off the diode
XC1   VBN  VSS  sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                            $ 1.25 pF

* ----------------------------------------------------------------------------
* NMOS copy and PMOS diode
* ----------------------------------------------------------------------------
XMN2a VBP  VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the VBN diode
XMN2b VBP  VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the VBN diode
XMP1a VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VBP diode, W=4 L=0.5 in all
XMP1b VBP  VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VBP diode
XC2   VBP  VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                            $ 1.25 pF

.ends tdc_mirror
