# Crossings

The short benches are run once, outside CI, where the specification's ranges
cross: slow transistors cold at 1.62 V with resistors low (the largest current
in the least headroom), fast transistors hot at 1.62 V, fast or slow
transistors hot with resistors high (the smallest current), and fast
transistors cold at 1.98 V with resistors low (the fastest common-mode loop).
The limits are the specification's. `make crossings` reruns them and rewrites
the table. The trim
bench runs on 5 mismatch samples at each crossing, at the production trim
condition of 27 C and 1.8 V. The distortion, Randles, quiescent and noise
benches are not run at the crossings. The powerdown bench runs at each
crossing without its supply rows, whose limits are set for the three corners.

Against the run at bb7c6f0, the transfer ratios at ff_hot_low_supply fell from
0.989 to 0.974 (I_Z+/I_X) and from 0.988 to 0.976 (-I_Z-/I_X) together, so the
balance there stays at 0.22 percent. Both ratios keep 0.4 percent of margin.
Their cause was not traced in this run.

<!-- results of crossings: written by doc/results.py -->
Figures from `make crossings at d01d568, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Load current amplitude, 10 kHz, 0.4 V peak input | at least 80, at most 125 | 83.967 | uA | ff_hot_res_high | met | configured |
| I_Z+/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.97404 |  | ff_hot_low_supply | met | configured |
| -I_Z-/I_X at 100 kHz, load centre returned to VMID | at least 0.97, at most 1.03 | 0.97576 |  | ff_hot_low_supply | met | configured |
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz | at most 1 | 0.21623 | % | ff_hot_low_supply | met | configured |
| X loop phase margin, 10 pF on X, three input levels | at least 55 | 63.89 | deg | ff_hot_low_supply | met | configured |
| Common-mode loop phase margin, 0 and 5 pF on each output, Y at VMID and VMID +/- 0.4 V | at least 50 | 55.185 | deg | ff_cold_res_low | met | configured |
| Settling after a supply ramp | at most 50 | 10.099 | us | ff_hot_res_high | met | configured |
| Least DAC output resistance at X | at least 4 | 20.196 | MOhm | ff_hot_low_supply | met | configured |
| Largest DC current of ZP or ZN with enable low, each pin held at VMID - 0.2 V and VMID + 0.2 V | at most 50 | 36.249 | nA | ff_hot_res_high | met | configured |
| Resistance between ZP and ZN with enable low | at least 100 | 8043.5 | MOhm | ss_hot_res_high | met | configured |
| Wake-up from enable rising, Y at VMID + 0.2 V | at most 50 | 3.4608 | us | ss_cold_res_low | met | configured |
| Largest charge into ZP or ZN over 100 us after either enable edge, Randles load | at most 1000 | 39.543 | pC | ss_cold_res_low | met | configured |
| Trimmed DC load current after a power-down cycle less that before | at most 10 | 0 | nA | ss_cold_res_low | met | configured |
| Smaller of the DC resistances from ZP and from ZN to the sense midpoint, enable high, extracted cm_loop alone | at least 200 | 227.36 | kOhm | ss_cold_res_low | met | configured |
| \|DC load current\| after trim, Y at VMID | at most 500 | 79.646 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 2 | met | configured |
| \|DC current of the ZP pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 79.826 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 2 | met | configured |
| \|DC current of the ZN pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 119.46 | nA | ss_cold_res_low temp=27 vdd=1.8 sample 1 | met | configured |
| Z- searches that end at a code limit | at most 0 | 0 |  | ss_cold_res_low temp=27 vdd=1.8 sample 1 | met | configured |
<!-- end of results of crossings -->
