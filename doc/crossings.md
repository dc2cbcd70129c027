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
Figures from `make crossings at bb7c6f0, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted layouts (capacitance only) for the drawn cells, and schematics for the cells not drawn yet.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Load current amplitude, 10 kHz, 0.4 V peak input | at least 80, at most 125 | 83.798 | uA | ff_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| I_Z+/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.98885 |  | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| -I_Z-/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.98794 |  | ss_cold_res_low | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz | at most 1 | 0.68066 | % | ff_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| X loop phase margin, 10 pF on X, three input levels | at least 55 | 62.732 | deg | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Common-mode loop phase margin, 0 and 5 pF on each output | at least 50 | 57.829 | deg | ss_cold_res_low | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Settling after a supply ramp | at most 50 | 10.099 | us | ff_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Least DAC output resistance at X | at least 4 | 12.141 | MOhm | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|DC load current\| after trim, Y at VMID | at most 500 | 156.46 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 1 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|DC current of the ZP pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 160.03 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 1 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|DC current of the ZN pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 110.08 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 3 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Z- searches that end at a code limit | at most 0 | 0 |  | ss_cold_res_low temp=27 vdd=1.8 sample 1 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
<!-- end of results of crossings -->
