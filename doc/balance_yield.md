# Balance yield

The transfer bench ran on 100 mismatch samples at each corner in `make balance-yield at 81d2a7b, seed 2027, 2026-12-25`, with a seed other than that of the sign-off run, on the extracted follower, x_buffer, z_mirror (capacitance only), with the other cells as schematics, before cm_loop, bias and the redesigned trim_dac were drawn. These figures have not been repeated on the present netlists. The balance is |I_ZP + I_ZN| at 100 kHz in percent of I_ZP, on the load with its centre returned to VMID. Its parts in phase and in quadrature with I_ZP come from the same sine and cosine integrals. Figures are recorded whether they meet the aim or not.

The aim is a mean plus three sigma of at most 0.85 percent at every corner, with a sigma of at most 0.2 percent on each part. The specification's limit is 1 percent on every part made.

| Corner | Nominal (%) | Mean (%) | Sigma (%) | Mean + 3 sigma (%) | Worst (%) | Worst sample | Over 1 % | In phase, mean and sigma (%) | Quadrature, mean and sigma (%) | Aim |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.052 | 0.198 | 0.154 | 0.659 | 0.813 | 6 | 0 of 100 | -0.060, 0.244 | -0.017, 0.009 | missed |
| ss_cold | 0.138 | 0.314 | 0.206 | 0.932 | 1.068 | 67 | 1 of 100 | +0.038, 0.352 | -0.127, 0.009 | missed |
| ff_hot | 0.218 | 0.266 | 0.126 | 0.645 | 0.761 | 6 | 0 of 100 | -0.178, 0.192 | +0.136, 0.008 | met |
