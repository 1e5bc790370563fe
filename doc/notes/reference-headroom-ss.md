# Reference MP2 in triode at ss, 0 C, 1.7 V

## 1. Failure

In the first sizing of tdc_reference_core the PMOS mirror used two units of W=4 L=2 for each device and MN2 was W=10 L=1. A scratch operating-point deck run through `signoff sim` at ss_000C_1v70 (schematic) showed MP2 with V_SD = 0.194 V against V_DSsat = 0.270 V, so MP2 was in triode. MN2 was 14 mV above saturation. The MN1 branch needs V_GS(MN1) + V_GS(MN2) + V_SDsat(MP2), and MN2's source sits at V_GS(MN1), so body effect raises V_T(MN2) by about 0.1 V. This branch is tighter than the MN2 branch that the architecture budget names.

## 2. Fix

The PMOS units became W=16 L=2, which lowers their V_SG and V_DSsat, and MN2 became W=40 L=1, which takes it near weak inversion. MN2 keeps its body at VSS, so no deep n-well is needed. The headroom that benches/reference.sp then printed (schematic) is listed below.

| Corner | MN2 | MP2 |
|---|---|---|
| ss_000C_1v70 | 232 mV | 140 mV |
| ss, 0 C, 1.7 V, low R and C (crossing) | 185 mV | 90 mV |

With MN2 at W=20 the crossing case left MP2 only 59 mV above saturation, which is why MN2 was widened to W=40.
