# Mirror bench behind the switched count

## 1. Failure

After the range share of the VBN diode grew from 4 to 10 switched units, the mirror bench still took 4 switched units for the ideal copy gain on RANGE high. Its copy error on RANGE high then read the share's growth as an error of the drawn mirror, and the mirror row of the drawn mirror's configuration could not be trusted to catch a lost or miswired unit.

## 2. Cause

The bench types the unit counts of the cell (16 copies, 16 fixed and the switched units) in its own `set` lines, and the switched count was not changed with the cell.

## 3. Fix

`set switched = 10` at commit 61813b5. The mirror bench at ss_000C_1v70 on the extracted mirror then gave a copy error of 0.31 to 1.69 % on the two ranges and a range ratio of 3.256, against a limit of 3.5 %. The counts stay typed in the bench, so a change of the cell's share needs the bench changed with it.

## 4. Fine units

The four fine units added at commit 1a62e6c are stacks of five units in series. Each carries 0.187 of a unit, not a fifth, since the upper devices of a stack see body effect (scratch operating point, schematic, 0.1869 / 0.1880 / 0.1859 at tt / ss / ff). With the ideal gain counting 10.8 switched units, the extracted mirror read 3.627 % on RANGE high at ff_070C_1v90, over the 3.5 % limit. The bench counts 10.75 (10 + 4 × 0.187), and the run of signoff/tdc_mirror.toml then gave 2.653 / 1.747 / 3.433 % on RANGE high at tt / ss / ff. The margin at ff is 0.07 %, so a lost fine unit (about 0.7 %) is not caught by this row, only by LVS.
