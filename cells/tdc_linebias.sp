* ============================================================================
* tdc_linebias.sp    replica bias of the line's starving units
* ============================================================================

* The starving units are minimum length, so their current follows their
* drain voltage and with it the supply. Each gate is therefore set by an
* amplifier that holds a replica's drain at half the supply while the
* replica carries its feed. Each replica is an array of line units, three in
* series and three in parallel, which keeps the unit's W/L and cuts the
* threshold error that it passes to every line unit by about three.
*
* The stacked array carries less current than one unit at the same gate
* voltage, so the feeds are cut to 20 of 24 VBP units (2.5 I_REF) and 36 of
* 48 VBN units (2.25 I_REF). Every line unit then carries 3 I_REF on RANGE
* low at typical, within 1 %.
*
* The mirror's switched share lowers the tail current on RANGE high as well,
* and VBNL and VBPL slew into their 1.8 pF at that current at power-up. Each
* amplifier tail is therefore raised from I_REF/2 to 5/8 I_REF, which keeps
* start-up at ss under 2 us.
.subckt tdc_linebias VDD VSS VBN VBP VBNL VBPL

* ----------------------------------------------------------------------------
* Half-supply reference
* ----------------------------------------------------------------------------
XRH1    VDD    half   VSS           sky130_fd_pr__res_high_po_0p35 l=500                                 $ 0.5 Mohm, 1.8 uA at 1.8 V
XRH2    half   VSS    VSS           sky130_fd_pr__res_high_po_0p35 l=500                                 $ equal unit

* ----------------------------------------------------------------------------
* NMOS replica and its feed
* ----------------------------------------------------------------------------
XMPF01  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ VBP diode unit, 2.5 I_REF in all
XMPF02  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF03  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF04  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF05  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF06  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF07  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF08  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF09  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF10  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF11  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF12  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF13  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF14  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF15  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF16  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF17  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF18  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF19  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF20  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58

* replica, three chains of three NMOS line units
XMNR11  drainn gaten  sn11   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR12  sn11   gaten  sn12   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR13  sn12   gaten  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR21  drainn gaten  sn21   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR22  sn21   gaten  sn22   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR23  sn22   gaten  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR31  drainn gaten  sn31   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR32  sn31   gaten  sn32   VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNR33  sn32   gaten  VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* The stacked replica raises the drain resistance and lowers the loop's
* second pole. XRCN and XCCN hold the drain resistance near 80 kohm above
* about 2 MHz, which restores the phase margin and draws no DC current.
XRCN    drainn compn  VSS           sky130_fd_pr__res_high_po_0p35 l=80                                  $ 80 kohm
XCCN    compn  VSS                  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                 $ 0.8 pF

* The replica gate joins VBNL through a short resistor, where the loop bench
* opens the loop.
XRGN    VBNL   gaten  VSS           sky130_fd_pr__res_high_po_0p35 l=2                                   $ 2.7 kohm

* ----------------------------------------------------------------------------
* VBNL amplifier, PMOS input
* ----------------------------------------------------------------------------
XMPT1   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ tail, 5/8 I_REF, sets the slew of VBNL at power-up
XMPT2   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPT3   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPT4   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPT5   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPIa   loadn  drainn tailn  tailn  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ well on source, for tail headroom at ss; small gate on the replica drain
XMPIb   VBNL   half   tailn  tailn  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNLa   loadn  loadn  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ short load, its pole well above the crossover
XMNLb   VBNL   loadn  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XCN     VBNL   VSS                  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                 $ 1.8 pF, dominant pole, holds VBNL while the line switches

* ----------------------------------------------------------------------------
* PMOS replica and its feed
* ----------------------------------------------------------------------------
XMNF01  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ VBN diode unit, 2.25 I_REF in all
XMNF02  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF03  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF04  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF05  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF06  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF07  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF08  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF09  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF10  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF11  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF12  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF13  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF14  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF15  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF16  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF17  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF18  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF19  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF20  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF21  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF22  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF23  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF24  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF25  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF26  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF27  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF28  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF29  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF30  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF31  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF32  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF33  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF34  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF35  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNF36  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58

* replica, three chains of three PMOS line units
XMPR11  drainp gatep  sp11   VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR12  sp11   gatep  sp12   VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR13  sp12   gatep  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR21  drainp gatep  sp21   VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR22  sp21   gatep  sp22   VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR23  sp22   gatep  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR31  drainp gatep  sp31   VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR32  sp31   gatep  sp32   VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPR33  sp32   gatep  VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* drain compensation, as on the NMOS replica
XRCP    drainp compp  VSS           sky130_fd_pr__res_high_po_0p35 l=80                                  $ 80 kohm
XCCP    VDD    compp                sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                 $ 0.8 pF

XRGP    VBPL   gatep  VSS           sky130_fd_pr__res_high_po_0p35 l=2                                   $ 2.7 kohm, where the loop bench opens the loop

* ----------------------------------------------------------------------------
* VBPL amplifier, NMOS input
* ----------------------------------------------------------------------------
XMNT1   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ tail, 5/8 I_REF
XMNT2   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT3   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT4   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT5   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT6   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT7   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT8   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT9   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT10  tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNIa   loadp  drainp tailp  VSS    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ low V_GS, so the output reaches VBPL at ss
XMNIb   VBPL   half   tailp  VSS    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPLa   loadp  loadp  VDD    VDD    sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMPLb   VBPL   loadp  VDD    VDD    sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCP     VDD    VBPL                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                 $ 1.8 pF, dominant pole, holds VBPL while the line switches

.ends tdc_linebias
