# Line bias amplifiers out of headroom

## 1. Failure

The first replica line bias put an NMOS-input amplifier on VBNL and a PMOS-input one on VBPL. In a scratch survey deck at ff_070C_1v90 (schematic) VBPL reached 1.22 V on RANGE high, the PMOS pair's output device left saturation, and the replica drain sat 231 mV away from VDD/2. With the amplifiers swapped, a PMOS-input tail fed by VBP units of W=2 L=4 kept only 32 mV of headroom at ss_000C_1v70 on RANGE low, because the tail node sits at VDD/2 plus the pair's V_SG.

## 2. Fix

VBNL is set by a PMOS-input amplifier (pfet_01v8_lvt W=4 L=0.35, well on its source, near weak inversion) and VBPL by an NMOS-input one (nfet_01v8_lvt W=4 L=0.5). The VBP units went to W=4 L=4. The least headroom of the line bias is then 63 mV at ss_000C_1v70 (benches/reference.sp, schematic) and 55.6 mV over 20 mismatch seeds there. A W=8 L=0.5 input pair with doubled tails gave the VBNL loop only 47.3 degrees of margin at tt_027C_1v80; the W=4 L=0.35 pair gives 53.2 degrees.
