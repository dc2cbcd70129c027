* X buffer Z+ copy ratio, 100 kHz, 100 uA peak at X
.include ../cells/x_buffer.spice
.param vdd=1.8
.param freq=100k

* supplies and bias, 10 uA drawn from ib as the bias cell does
vsupply vdd 0 {vdd}
vground vss 0 0
iib ib 0 10u
vmid vmid 0 {vdd/2}

* feed copies held at the level the Z- mirror inputs keep
vfeed_p feed_p 0 {vdd/2}
vfeed_n feed_n 0 {vdd/2}

xdut vdd vss drive x zp feed_p feed_n ib enable enable_n x_buffer

* powered up, switches held off through the driver's resistance
renable vdd enable 1k
renable_n vss enable_n 1k

* X into 4 kOhm, I_X read by the ammeter
rx x x_return 4k
vx_meter x_return vmid 0

* Z+ returned to VMID through 2 kOhm
vzp_meter zp zp_return 0
rzp zp_return vmid 2k

* An integrating servo on drive makes X follow 0.4 V peak, as the follower
* does in the macro. It crosses over near 1 MHz, well below the X pole.
vtarget target 0 dc {vdd/2} sin({vdd/2} 0.4 {freq})
gerror 0 integrator x target 1m
cintegrator integrator 0 500p
edrive drive 0 integrator 0 1
.ic v(integrator)={vdd - 0.65}

* quadrature products of I_X and I_ZP
bsin_x sin_x 0 v = {i(vx_meter) * sin(2 * pi * freq * time)}
bcos_x cos_x 0 v = {i(vx_meter) * cos(2 * pi * freq * time)}
bsin_p sin_p 0 v = {i(vzp_meter) * sin(2 * pi * freq * time)}
bcos_p cos_p 0 v = {i(vzp_meter) * cos(2 * pi * freq * time)}

.include measure/fundamental.inc
.control
save v(sin_x) v(cos_x) v(sin_p) v(cos_p)
tran 10n 20u 0 20n
meas tran sx integ v(sin_x) from=10u to=20u
meas tran cx integ v(cos_x) from=10u to=20u
meas tran sp integ v(sin_p) from=10u to=20u
meas tran cp integ v(cos_p) from=10u to=20u
let zp_ratio = in_phase(sp, cp, sx, cx)
let ix_peak_ua = 2 * sqrt(sx * sx + cx * cx) / 10u * 1e6
print zp_ratio ix_peak_ua
.endc
.end
