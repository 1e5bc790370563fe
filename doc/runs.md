# Runs behind the figures

Each line is one `signoff sim signoff/tdc.toml BENCH --corner CORNER --samples 0`
run on the schematic with estimated wire loads, at the commit named, with
the figures that it printed. The README, datasheet and design review quote
from here.

| Commit | Bench | Corner | Figures |
|---|---|---|---|
| 29b2cac | convert | tt_027C_1v80 | code_errors 0 |
| 29b2cac | rate | tt_027C_1v80 | code_errors 0, power_uw 184.77 |
