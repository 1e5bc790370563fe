* ============================================================================
* tdc_reference_core.sp    threshold-referenced current source devices
* ============================================================================
* The PMOS mirror gates (DIODE, MIRROR) and the MN2 gate (DRIVE, GATE) come
* out as two ports each, so that the loop bench can open either loop at a
* gate. tdc_reference joins each pair.

.subckt tdc_reference_core VDD VSS RANGE IREF DIODE MIRROR DRIVE GATE RUN

* ----------------------------------------------------------------------------
* RANGE inverter
* ----------------------------------------------------------------------------
XMI1  rangeb RANGE  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ logic only
XMI2  rangeb RANGE  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ logic only

* ----------------------------------------------------------------------------
* PMOS mirror
* ----------------------------------------------------------------------------
* L=2 keeps the mirror error from the unequal drain voltages near 2 %, and
* W=32 leaves MP2 90 mV above saturation at ss, 0 C, 1.7 V with low R.
XMP1a DIODE  DIODE  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ diode
XMP1b DIODE  DIODE  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ diode
XMP2a DRIVE  MIRROR VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ feeds MN1
XMP2b DRIVE  MIRROR VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ feeds MN1
XMP3a IREF   MIRROR VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ output, 1:1
XMP3b IREF   MIRROR VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ output, 1:1

* ----------------------------------------------------------------------------
* MN2 and resistor
* ----------------------------------------------------------------------------
* RANGE high puts XR2 in series. XR1 and XR2 are equal units, so RANGE
* doubles R and I_REF(low) over I_REF(high) is 2.03 to 2.05. The mirror's
* switched share sets the rest of the line current ratio.
XMN2  DIODE  GATE   vres  VSS sky130_fd_pr__nfet_01v8     w=40   l=1    ad=11.6   as=11.6   pd=80.58 ps=80.58  $ near weak inversion, low V_GS for MP2 headroom
XR1   vres   rmid   VSS       sky130_fd_pr__res_high_po_0p35 l=64                                            $ 10 uA at typical
XR2   rmid   VSS    VSS       sky130_fd_pr__res_high_po_0p35 l=64                                            $ in series on RANGE high, same width as XR1
XMR   rmid   rangeb VSS   VSS sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ about 0.1 % of R when on

* ----------------------------------------------------------------------------
* MN1, 13 fixed and 3 switched units
* ----------------------------------------------------------------------------
* RANGE high switches out 3 of the 16 units rather than nearly half. The
* lower current density lowers V_GS(MN1) on RANGE high and makes up for the
* PMOS mirror, whose error is larger at the lower current, so that the
* ratio of I_REF holds within 0.5 % over the corners.
XMN1a DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1b DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1c DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1d DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1e DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1f DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1g DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1h DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1i DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1j DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1k DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1l DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1m DRIVE  vres   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ unit
XMN1n DRIVE  vres   share VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ switched unit
XMN1o DRIVE  vres   share VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ switched unit
XMN1p DRIVE  vres   share VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ switched unit
XMS   share  rangeb VSS   VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ source switch, under 1 mV drop

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
XCC   DRIVE  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                       $ 0.8 pF, local loop margin near 90 degrees

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* kick follows VDD until DRIVE rises, and MS3 pulls DIODE down meanwhile.
* Once running, MS3 has zero V_GS and leaks under 10 pA into DIODE.
XMS1  kick   VSS    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, under 1 uA
XMS2  kick   DRIVE  VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ overrides MS1 once DRIVE rises
XMS3  DIODE  kick   VSS   VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ start-up current into the loop

* ----------------------------------------------------------------------------
* Power-on clear
* ----------------------------------------------------------------------------
* RUN follows DRIVE through two inverters, so it rises once, after the loop
* has left its zero-current state, and the arm latch stays cleared until
* then. kick would not serve: it follows VDD up before its pull-up conducts.
* The first inverter draws a few uA at ff, where DRIVE sits 0.7 V below VDD.
XMR1  runb   DRIVE  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ logic only
XMR2  runb   DRIVE  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ logic only
XMR3  RUN    runb   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ logic only
XMR4  RUN    runb   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ logic only

.ends tdc_reference_core
