* ============================================================================
* tdc_arm.sp    arm latch, set by START, cleared by STOP
* ============================================================================
* ARM rises on the rising edge of START and falls on the falling edge of STOP.
* Both edges are turned into short pulses, so a START held high never holds
* the line armed against a clear, and a START pulse of any width launches one
* full edge. RUN low holds the latch cleared and blocks the set pulse.

.subckt tdc_arm VDD VSS START STOP RUN ARM

* ----------------------------------------------------------------------------
* START edge to set pulse (SETB low for three slow inverter delays)
* ----------------------------------------------------------------------------
* long-channel inverters, about 70 ps each at typical: a set pulse near 200 ps
XMP1  sd1  START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN1  sd1  START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2  sd2  sd1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2  sd2  sd1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3  sd3  sd2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3  sd3  sd2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* SETB = NAND(START, sd3, RUN)
XMP4  setb START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5  setb sd3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5R setb RUN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN4  setb START sn1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series
XMN5  sn1  sd3   sn2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMN5R sn2  RUN   VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* ----------------------------------------------------------------------------
* STOP falling edge to clear pulse (RSTB low)
* ----------------------------------------------------------------------------
XMP6  pd1  STOP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN6  pd1  STOP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7  pd2  pd1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN7  pd2  pd1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP8  pd3  pd2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN8  pd3  pd2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* RST = NOR(STOP, pd3), high while STOP is low and pd3 has not yet risen
XMP9  rn1  STOP  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP10 rst  pd3   rn1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN9  rst  STOP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN10 rst  pd3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP11 rstb rst   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN11 rstb rst   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
* set side: armed = NAND(setb, clear)
XMP12 armed setb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP13 armed clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN12 armed setb  ln1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN13 ln1   clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clear side: clear = NAND(armed, rstb, RUN)
XMP14 clear armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP15 clear rstb  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP15R clear RUN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN14 clear armed ln2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series
XMN15 ln2   rstb  ln3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XMN15R ln3  RUN   VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* two stages, so the latch sees one small gate and the line sees a sharp edge
XMP16 armb  armed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN16 armb  armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP17 ARM   armb  VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMN17 ARM   armb  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10

.ends tdc_arm
