* quadrature products of I_X, I_ZP and I_ZN at freq
* I_X leaves through the ammeter on the core's vmid pin, so it reads negative there.
bsin_x sin_x 0 v = {-i(vx_meter) * sin(2 * pi * freq * time)}
bcos_x cos_x 0 v = {-i(vx_meter) * cos(2 * pi * freq * time)}
bsin_p sin_p 0 v = {i(vzp_meter) * sin(2 * pi * freq * time)}
bcos_p cos_p 0 v = {i(vzp_meter) * cos(2 * pi * freq * time)}
bsin_n sin_n 0 v = {i(vzn_meter) * sin(2 * pi * freq * time)}
bcos_n cos_n 0 v = {i(vzn_meter) * cos(2 * pi * freq * time)}
