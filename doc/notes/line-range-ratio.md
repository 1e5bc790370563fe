# Line delay ratio short of two for a halved current

## 1. Failure

The element delay holds a part of about 45 ps at typical that does not scale with the starving current: the unstarved switching of the two inverters and their switches at the real loads. With the element sized for about 100 ps at I_REF = 10 uA, halving the current gives only 1.54 to 1.63 times the delay. Scratch runs with 10 uA and 5 uA bench sources (`signoff sim`, schematic) gave 1.54 at tt_027C_1v80, 1.63 at ss_000C_1v70 and 1.54 at ff_070C_1v90 (with 10 I_REF elements), and the linearity bench line with the real reference gave 1.57 at typical (20 I_REF elements). The locked ratio row needs 1.9 to 2.1.

## 2. Status

Not fixed. Larger switches raise the ratio a little (1.60 to 1.66 in the probe deck) but slow the element, and smaller loads help only while the intrinsic part stays near 45 ps. With a fixed current ratio r from the reference, the delay ratio is (a + rB)/(a + B), where a is the intrinsic part and B the starved part at RANGE low. At typical r would have to be near 2.8, and because a follows gate speed while B follows R·C, the same r gives about 2.0 at typical and ff and 2.17 at ss (from the 10 uA and 5 uA runs above). A current ratio set in the reference, or a RANGE control that acts in the line, has to be decided at the architecture level.
