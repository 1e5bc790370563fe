# Starving device widths off the mirror ratio

## 1. Failure

A starving nfet_01v8 of W=9 L=0.5 biased from a W=2 L=0.5 diode carrying 10 uA passed 52.7 uA, not 45 uA (ratio 5.27 against 4.5), and a pfet_01v8_lvt of W=18 L=0.5 from a W=4 diode passed 3.91 times the diode current. The run was a scratch operating-point deck at tt_027C_1v80 (`signoff sim`, schematic). The kit's models are binned by width, and the mismatch and corner terms also scale with 1/W, so a wider device is not a scaled copy of the diode and the error moves with the corner.

## 2. Fix

Every starving device is a separate unit instance of exactly the diode's geometry, and a current ratio is a unit count. The local bias copies I_REF with devices of the mirror's own diode geometry (nfet_01v8 W=2 L=0.5, pfet_01v8_lvt W=4 L=0.5).
