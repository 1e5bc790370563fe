# Line delay not scaling with the starving current

## 1. Failure

The first element used one starving device per stage at the mirror's own geometry (nfet_01v8 W=2k L=0.5, pfet_01v8_lvt W=4k L=0.5), between the switch and the rail. With k=4.5 and bench current sources of 10 uA and 5 uA, a scratch line with its bank at tt_027C_1v80 (`signoff sim`, schematic) gave an element delay of 70 ps and 91 ps, a ratio of 1.31 for a halved current. A probe of one element showed the starving NMOS passing 145 uA against its 45 uA mirror value. While an element is idle its starving devices sit in triode with no current, and their whole channel charge (about 10 fF per 10 uA at L=0.5) hangs on the node between switch and starving device. When the switch turns on, that charge is shared with MID or TAP, which are only a few fF, so the ramps are set by charge sharing and not by the starving current.

Moving the starving device to the output side was tried and gave 1 ns elements, because its drain overlap and junction (about 1.2 fF per 10 uA) then load the output.

## 2. Fix

The starving devices are minimum-length units (nfet_01v8 W=0.42 L=0.15, pfet_01v8 W=0.84 L=0.15), about 16 times less gate area per unit of current. Because a mirror must copy its own geometry, tdc_line holds a small local bias (tdc_linebias, inside tdc_line.sp) that copies 2 I_REF from the mirror's VBN and VBP diodes into one unit diode of each type. An element has 9 units a stage (18 I_REF). With the same sources the delay ratio for a halved current rose to 1.54 to 1.63 (scratch line and probe decks, tt_027C_1v80, schematic).

The remaining shortfall is the element's intrinsic delay, about 45 ps at typical, which does not scale with the current. It is listed in line-range-ratio.md.
