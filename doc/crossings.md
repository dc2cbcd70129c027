# Crossings

The short benches are run once, outside CI, where the specification's ranges
cross: slow transistors cold at 1.62 V with resistors low (the largest current
in the least headroom), fast transistors hot at 1.62 V, and fast or slow
transistors hot with resistors high (the smallest current). The limits are the
specification's. `make crossings` reruns them and rewrites the table. The trim
bench runs on 5 mismatch samples at each crossing, at the production trim
condition of 27 C and 1.8 V. The distortion, Randles, quiescent and noise
benches are not run at the crossings. The powerdown bench runs at each
crossing without its supply rows, whose limits are set for the three corners.

Against the run at bb7c6f0, the transfer ratios at ff_hot_low_supply fell from
0.989 to 0.974 (I_Z+/I_X) and from 0.988 to 0.976 (-I_Z-/I_X) together, so the
balance there stays at 0.22 percent. Both ratios keep 0.4 percent of margin.
Their cause was not traced in this run.

<!-- results of crossings: written by doc/results.py -->
Figures from `make crossings at d0a1828, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted layouts (capacitance only) for the drawn cells, and schematics for the cells not drawn yet.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Load current amplitude, 10 kHz, 0.4 V peak input | at least 80, at most 125 | 83.957 | uA | ff_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| I_Z+/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.97391 |  | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| -I_Z-/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.97563 |  | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz | at most 1 | 0.22057 | % | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| X loop phase margin, 10 pF on X, three input levels | at least 55 | 63.821 | deg | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Common-mode loop phase margin, 0 and 5 pF on each output | at least 50 | 52.326 | deg | ss_cold_res_low | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Settling after a supply ramp | at most 50 | 10.099 | us | ff_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Least DAC output resistance at X | at least 4 | 12.194 | MOhm | ff_hot_low_supply | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Largest DC current of ZP or ZN with enable low, each pin held at VMID - 0.2 V and VMID + 0.2 V | at most 50 | 39.034 | nA | ff_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Resistance between ZP and ZN with enable low | at least 100 | 8165.6 | MOhm | ss_hot_res_high | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Wake-up from enable rising, Y at VMID + 0.2 V | at most 50 | 2.5908 | us | ss_cold_res_low | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Largest charge into ZP or ZN over 100 us after either enable edge, Randles load | at most 1000 | 35.385 | pC | ss_cold_res_low | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Trimmed DC load current after a power-down cycle less that before | at most 10 | 0 | nA | ss_cold_res_low | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|DC load current\| after trim, Y at VMID | at most 500 | 124.37 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 4 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|DC current of the ZP pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 124.65 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 4 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| \|DC current of the ZN pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 103.6 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 5 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
| Z- searches that end at a code limit | at most 0 | 0 |  | ss_cold_res_low temp=27 vdd=1.8 sample 1 | met on the schematic | extracted follower, x_buffer, z_mirror; schematic rest |
<!-- end of results of crossings -->
