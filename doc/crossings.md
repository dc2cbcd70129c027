# Crossings

The short benches are run once, outside CI, where the specification's ranges
cross: slow transistors cold at 1.62 V with resistors low (the largest current
in the least headroom), fast transistors hot at 1.62 V, and fast or slow
transistors hot with resistors high (the smallest current). The limits are the
specification's. `make crossings` reruns them and rewrites the table. The trim
bench runs on 5 mismatch samples at each crossing, at the production trim
condition of 27 C and 1.8 V. The distortion, Randles, quiescent and noise
benches are not run at the crossings.

<!-- results of crossings: written by doc/results.py -->
Figures from `make crossings, 2026-12-24`. Every figure is simulated on the schematic netlists with estimated wire loads, unless its Netlist column says otherwise.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Load current amplitude, 10 kHz, 0.4 V peak input | at least 80, at most 125 | 83.558 | uA | ff_hot_res_high | met on the schematic | schematic |
| I_Z+/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.98959 |  | ff_hot_low_supply | met on the schematic | schematic |
| -I_Z-/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.98895 |  | ss_cold_res_low | met on the schematic | schematic |
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz | at most 1 | 0.50917 | % | ff_hot_res_high | met on the schematic | schematic |
| X loop phase margin, 10 pF on X, three input levels | at least 55 | 58.641 | deg | ff_hot_res_high | met on the schematic | schematic |
| Common-mode loop phase margin, 0 and 5 pF on each output | at least 50 | 55.004 | deg | ss_cold_res_low | met on the schematic | schematic |
| Settling after a supply ramp | at most 50 | 10.086 | us | ff_hot_res_high | met on the schematic | schematic |
| Least DAC output resistance at X | at least 4 | 12.141 | MOhm | ff_hot_low_supply | met on the schematic | schematic |
<!-- end of results of crossings -->
