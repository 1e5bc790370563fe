* ============================================================================
* tdc_mirror.sp    NMOS and PMOS bias mirror with the range share
* ============================================================================

.subckt tdc_mirror VDD VSS RANGE IREF VBN VBP

* ----------------------------------------------------------------------------
* VBN diode, 16 fixed, 10 switched and 4 fine switched units
* ----------------------------------------------------------------------------
* RANGE high adds the switched units to the diode, so every copy falls by
* about 16/26.75 on top of the reference's halving. The replica arrays copy
* their gate voltage to the line with a larger error at the lower current,
* and the share makes up for it. Each switched unit moves the line current
* on RANGE high by about 4 %, each fine unit by about 0.7 %.
XMN1_01 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ unit, 0.63 uA at RANGE low; L=8 for matching and a copy error near 1 %
XMN1_02 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_03 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_04 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_05 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_06 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_07 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_08 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_09 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_10 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_11 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_12 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_13 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_14 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_15 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_16 IREF   IREF   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_17 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ switched unit
XMN1_18 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_19 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_20 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_21 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_22 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_23 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_24 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_25 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN1_26 IREF   IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58

* Fine units, five units in series each. The internal nodes are bare
* diffusion at poly spacing, and each device takes half of its area.
XMN1_F1_1 IREF  IREF   f1_1   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.105  pd=2.58  ps=1.21  $ fine unit, 0.187 of a unit at tt since the upper devices see body effect
XMN1_F1_2 f1_1  IREF   f1_2   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F1_3 f1_2  IREF   f1_3   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F1_4 f1_3  IREF   f1_4   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F1_5 f1_4  IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.29   pd=1.21  ps=2.58

XMN1_F2_1 IREF  IREF   f2_1   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.105  pd=2.58  ps=1.21
XMN1_F2_2 f2_1  IREF   f2_2   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F2_3 f2_2  IREF   f2_3   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F2_4 f2_3  IREF   f2_4   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F2_5 f2_4  IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.29   pd=1.21  ps=2.58

XMN1_F3_1 IREF  IREF   f3_1   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.105  pd=2.58  ps=1.21
XMN1_F3_2 f3_1  IREF   f3_2   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F3_3 f3_2  IREF   f3_3   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F3_4 f3_3  IREF   f3_4   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F3_5 f3_4  IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.29   pd=1.21  ps=2.58

XMN1_F4_1 IREF  IREF   f4_1   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.105  pd=2.58  ps=1.21
XMN1_F4_2 f4_1  IREF   f4_2   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F4_3 f4_2  IREF   f4_3   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F4_4 f4_3  IREF   f4_4   VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.105  pd=1.21  ps=1.21
XMN1_F4_5 f4_4  IREF   share  VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.105  as=0.29   pd=1.21  ps=2.58

XMS     share  RANGE  VSS    VSS    sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ on with RANGE high, under 1 mV drop
XR1     IREF   VBN    VSS           sky130_fd_pr__res_high_po_0p35 l=10                                   $ 11 kohm, with the copies' gates a 5 MHz filter

* ----------------------------------------------------------------------------
* NMOS copy into the VBP diode
* ----------------------------------------------------------------------------
XMN2_01 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ I_REF in all at RANGE low
XMN2_02 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_03 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_04 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_05 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_06 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_07 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_08 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_09 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_10 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_11 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_12 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_13 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_14 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_15 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN2_16 VBP    VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* VBP diode
* ----------------------------------------------------------------------------
XMP1_01 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ unit, 1.25 uA at RANGE low; W=4 keeps the line bias tails out of triode at ss
XMP1_02 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP1_03 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP1_04 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP1_05 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP1_06 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP1_07 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMP1_08 VBP    VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends tdc_mirror
