* ============================================================================
* tdc_saff.sp    double-tail sampling flip-flop with SR latch
* ============================================================================

.subckt tdc_saff VDD VSS CLK INP INN Q QB

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
* Only this inverter and the two output resets load CLK, so the bank's edge
* stays fast. The low threshold of the wide LVT pull-down starts the input
* stage early on a slow clock edge.
XMCP  CLKB  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ restores CLKB in reset only
XMCN  CLKB  CLK   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ sets the sampling instant

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* DP and DN start from VSS and rise, DN faster when INP is above INN.
XMT1  TAIL1 CLKB  VDD   VDD  sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ wide, so TAIL1 follows the falling CLKB
XMIP  DP    INP   TAIL1 VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input, tap load as before
XMIN  DN    INN   TAIL1 VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ input, tap load as before

* Equal currents that carry both DP and DN to VDD. The rising tap turns its
* own input device off, and without them one of the two nodes stalls part
* way and leaves the latch stage pulling on it for as long as CLK is high.
XMJP  DP    CLKB  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weaker than an input device
XMJN  DN    CLKB  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weaker than an input device

* reset
XMRP  DP    CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRN  DN    CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRT  TAIL1 CLKB  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ empties TAIL1, so each decision starts alike

* ----------------------------------------------------------------------------
* Latch stage
* ----------------------------------------------------------------------------
* DP and DN pull SB and RB down through the cross-coupled pair. Once one side
* has fallen, the other side's path is cut at its bottom device, so the late
* rise of the losing input node cannot disturb the decision.
XMT2  TAIL2 CLKB  VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ latch tail
XMLPS SB    RB    TAIL2 VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ lifts the balance point, faster regeneration
XMLPR RB    SB    TAIL2 VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ lifts the balance point, faster regeneration
XMDS  SB    DN    XS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98   $ LVT, turns on early in the rise of DN
XMDR  RB    DP    XR    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98   $ LVT, turns on early in the rise of DP
XMLNS XS    RB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ LVT, gain near the balance point at 1.7 V
XMLNR XR    SB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ LVT, gain near the balance point at 1.7 V

* reset
XMOS  SB    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMOR  RB    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* SB and RB see only one inverter each, whose output is low before every
* decision. A latch device on SB or RB would load it according to the state
* held in Q, and with a direct drive of Q from SB the flip point moved by
* 0.9 ps between prior states.
XMBSP S     SB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ high threshold, early on a falling SB
XMBSN S     SB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMBRP R     RB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ high threshold, early on a falling RB
XMBRN R     RB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCSP SN    S     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCSN SN    S     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ low threshold, early on a rising S
XMCRP RN    R     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCRN RN    R     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ low threshold, early on a rising R

* drivers
XMQP  Q     SN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMQN  Q     R     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMBP  QB    RN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMBN  QB    S     VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* Keepers hold Q and QB through reset. Each half is cut by the driver that
* opposes it, so no driver has to overcome a keeper.
XMKQ1 KQP   R     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKQ2 Q     QB    KQP   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKQ3 Q     QB    KQN   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKQ4 KQN   SN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKB1 KBP   S     VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKB2 QB    Q     KBP   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKB3 QB    Q     KBN   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMKB4 KBN   RN    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends tdc_saff
