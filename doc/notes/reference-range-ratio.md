# Reference range ratio pulled low by the PMOS mirror

## 1. Failure

With the PMOS mirror at W=8 L=1 and 7 of the 16 MN1 units switched out on RANGE high, a scratch operating-point deck at tt_027C_1v80 (`signoff sim`, schematic) gave I_REF = 13.42 uA on RANGE low and 6.89 uA on RANGE high, a ratio of 1.947. The current in R and MN2 had a ratio of 2.015. The output mirror MP3 copied MP1 with a gain of 1.055 on RANGE low and 1.092 on RANGE high, because MP1's V_SD falls with the current while MP3's V_SD rises. The mirror term was near 3.5 %, against under 1 % in the architecture's ratio budget.

## 2. Fix

The PMOS mirror length went to L=2, which brought the ratio to 1.985 with the same share. The share of MN1 switched out on RANGE high was then lowered to 3 of 16 units. MN1 runs at a lower current density on RANGE high, so V_GS(MN1) falls slightly and makes up for the mirror. With R set for 10 uA, benches/reference.sp printed the ratios below (schematic).

| Corner | I_REF low | I_REF high | Ratio |
|---|---|---|---|
| tt_027C_1v80 | 10.05 uA | 4.92 uA | 2.042 |
| ss_000C_1v70 | 9.64 uA | 4.72 uA | 2.042 |
| ff_070C_1v90 | 10.45 uA | 5.10 uA | 2.049 |

Shares of 4 and 5 units gave 2.03 and 2.015 at typical.
