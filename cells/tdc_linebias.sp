* ============================================================================
* tdc_linebias.sp    replica bias of the line's starving units
* ============================================================================

* The starving units are minimum length, so their current follows their
* drain voltage and with it the supply. Each gate is therefore set by an
* amplifier that holds a replica's drain at half the supply while the
* replica carries its feed.
*
* Each replica is one device at the line unit's W/L and four times its length,
* which quarters the threshold error that it passes to every line unit. At
* the same gate voltage the longer NMOS carries more current than the line
* unit and the longer PMOS less, so the feeds are 4.88 and 1.44 I_REF, which
* centre the element delay at tt_027C_1v80. The difference between the two
* lengths moves with the process corner, and the element delay with it.
.subckt tdc_linebias VDD VSS VBN VBP VBNL VBPL

* ----------------------------------------------------------------------------
* Half-supply reference
* ----------------------------------------------------------------------------
XRH1    VDD    half   VSS           sky130_fd_pr__res_high_po_0p35 l=500                                 $ 0.5 Mohm, 1.8 uA at 1.8 V
XRH2    half   VSS    VSS           sky130_fd_pr__res_high_po_0p35 l=500                                 $ equal unit

* ----------------------------------------------------------------------------
* NMOS replica and its feed
* ----------------------------------------------------------------------------
XMPF01  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ VBP diode unit, 4.88 I_REF in all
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
XMPF21  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF22  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF23  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF24  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF25  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF26  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF27  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF28  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF29  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF30  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF31  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF32  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF33  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF34  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF35  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF36  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF37  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF38  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPF39  drainn VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNR    drainn gaten  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1.68 l=0.6  ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ replica, the line's NMOS unit at four times the length
* The replica gate joins VBNL through a short resistor, where the loop bench
* opens the loop.
XRGN    VBNL   gaten  VSS           sky130_fd_pr__res_high_po_0p35 l=2                                   $ 2.7 kohm
* The longer replica has a higher drain resistance, which raises the loop
* gain and lowers the pole at its drain. A resistor to a capacitor sets that
* resistance near the crossover and carries no current at DC, so the replica
* current is not disturbed. Returned to the half-supply node instead, the
* drains' offsets pull that node and the operating point can latch.
XRCN    drainn compn  VSS           sky130_fd_pr__res_high_po_0p35 l=60                                  $ 60 kohm
XCCN    compn  VSS                  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                 $ 1.8 pF

* ----------------------------------------------------------------------------
* VBNL amplifier, PMOS input
* ----------------------------------------------------------------------------
XMPT1   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58  $ tail, I_REF/2, sets the slew of VBNL at power-up
XMPT2   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPT3   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPT4   tailn  VBP    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPIa   loadn  drainn tailn  tailn  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ well on source, for tail headroom at ss; small gate on the replica drain
XMPIb   VBNL   half   tailn  tailn  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMNLa   loadn  loadn  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ short load, its pole well above the crossover
XMNLb   VBNL   loadn  VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XCN     VBNL   VSS                  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                 $ 1.8 pF, dominant pole, holds VBNL while the line switches

* ----------------------------------------------------------------------------
* PMOS replica and its feed
* ----------------------------------------------------------------------------
XMNF01  drainp VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ VBN diode unit, 1.44 I_REF in all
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
XMPR    drainp gatep  VDD    VDD    sky130_fd_pr__pfet_01v8     w=3.36 l=0.6  ad=0.9744 as=0.9744 pd=7.3   ps=7.3   $ replica, the line's PMOS unit at four times the length
XRGP    VBPL   gatep  VSS           sky130_fd_pr__res_high_po_0p35 l=2                                   $ 2.7 kohm, where the loop bench opens the loop
XRCP    drainp compp  VSS           sky130_fd_pr__res_high_po_0p35 l=60                                  $ 60 kohm, drain compensation as XRCN
XCCP    compp  VSS                  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                 $ 1.8 pF

* ----------------------------------------------------------------------------
* VBPL amplifier, NMOS input
* ----------------------------------------------------------------------------
XMNT1   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  $ tail, I_REF/2
XMNT2   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT3   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT4   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT5   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT6   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT7   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNT8   tailp  VBN    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNIa   loadp  drainp tailp  VSS    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ low V_GS, so the output reaches VBPL at ss
XMNIb   VBPL   half   tailp  VSS    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
XMPLa   loadp  loadp  VDD    VDD    sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMPLb   VBPL   loadp  VDD    VDD    sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCP     VDD    VBPL                 sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                 $ 1.8 pF, dominant pole, holds VBPL while the line switches

.ends tdc_linebias
