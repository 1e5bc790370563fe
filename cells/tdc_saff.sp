* ============================================================================
* tdc_saff.sp    StrongARM sampling flip-flop with SR latch
* ============================================================================

.subckt tdc_saff VDD VSS CLK INP INN Q QB

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
XMCP  CLKB CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMCN  CLKB CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ fast fall, it starts the evaluation
XMDP  CLKD CLKB VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN  CLKD CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RST = NOR(CLK, CLKD) falls with CLK but rises only after the tail is off.
* The inputs keep moving while CLK is high (the edge runs on down the line),
* and an output reset that overlaps the tail lets the far side charge AP or
* AN and set the SR latch at the falling clock edge.
XMO1  RN   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO2  RST  CLKD RN   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO3  RST  CLK  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4  RST  CLKD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* StrongARM, PMOS input
* ----------------------------------------------------------------------------
* The taps cross below mid-rail, so the pair is PMOS. AP goes high when INP
* is above INN, since INN's side then carries more current.
XMT   TAIL CLKB VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ tail, on while CLK high
XMIP  XN   INP  TAIL VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ input, light tap load
XMIN  XP   INN  TAIL VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ input, light tap load
XMPN  AN   AP   XN   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPP  AP   AN   XP   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMNN  AN   AP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNP  AP   AN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* Weak bypass pair from the tail. Once the clock edge has passed, the tap
* keeps rising and turns its own input device off, which cuts the only
* pull-up of the side that is winning a 0 decision; without this pair that
* output stalled near mid-rail and the SR latch kept its previous state.
XMLN  AN   AP   TAIL VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about a fifth of the input W/L, the input still decides
XMLP  AP   AN   TAIL VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror of XMLN

* reset while CLK low
XMRT  TAIL CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ empties the tail, so each decision starts alike
XMRAN AN   RST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRAP AP   RST  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRXN XN   CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRXP XP   CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
XMSP  SB   AP   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN  SB   AP   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP  RB   AN   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN  RB   AN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q = NAND(SB, QB)
XMQ1  Q    SB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ2  Q    QB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ3  Q    SB   NQ   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ4  NQ   QB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* QB = NAND(RB, Q)
XMB1  QB   RB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2  QB   Q    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB3  QB   RB   NB   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB4  NB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tdc_saff
