# Trim yield

The trim bench ran on 200 mismatch samples at tt, 27 C and 1.8 V, in `make trim-yield at 59ee2b1, 2026-12-25`, on the extracted follower, x_buffer and z_mirror with the other cells as schematics. The X search runs on the floating load and the Z- search on the returned load, on the same draw. Figures are recorded whether they meet the specification or not.

| Figure | Worst | Sample | Note |
|---|---|---|---|
| Untrimmed DC load current | 2333 nA | 153 | printed only |
| Trimmed DC load current, floating load | 173 nA | 135 | 0 over 500 nA |
| ZP pin DC current, load centre returned | 178 nA | 135 | 0 over 500 nA |
| ZN pin DC current, load centre returned | 122 nA | 1 | 0 over 500 nA |
| Drift over temperature and supply | 254 nA | 144 | printed only |

| Search | Codes found | Ended at a code limit |
|---|---|---|
| X (trim) | 15 to 50 | 0 of 200 |
| Z- (ztrim) | 18 to 47 | 0 of 200 |

Samples whose DAC pins did not carry the codes found: 0 of 200.
