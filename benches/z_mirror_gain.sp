* Z- mirror error, 100 kHz, 100 uA peak net feed current
.include ../cells/z_mirror.spice
.param vdd=1.8
.param freq=100k
.param idle=37.5u
.param peak=100u

* supplies and bias, 5 uA drawn from ib as the bias cell does
vsupply vdd 0 {vdd}
vground vss 0 0
iib ib 0 5u
vmid vmid 0 {vdd/2}

* steering sink gate from a cm_loop load unit at 2.5 uA
xload_unit cm_gate cm_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iload_unit vdd cm_gate 2.5u

* The feed copies follow the class-AB law of the X buffer: their product
* stays near the square of the idle current and their difference is I_F.
bfeed_p vdd feed_p i = {sqrt((peak / 2 * sin(2 * pi * freq * time)) ^ 2 + idle ^ 2) + peak / 2 * sin(2 * pi * freq * time)}
bfeed_n feed_n vss i = {sqrt((peak / 2 * sin(2 * pi * freq * time)) ^ 2 + idle ^ 2) - peak / 2 * sin(2 * pi * freq * time)}

xdut vdd vss feed_p feed_n zn cm_gate ib enable enable_n z_mirror

* powered up, switches held off through the driver's resistance
renable vdd enable 1k
renable_n vss enable_n 1k

* Z- returned to VMID through 2 kOhm
vzn_meter zn zn_return 0
rzn zn_return vmid 2k

* quadrature products of I_F and I_ZN
bsin_f sin_f 0 v = {peak * sin(2 * pi * freq * time) * sin(2 * pi * freq * time)}
bsin_n sin_n 0 v = {i(vzn_meter) * sin(2 * pi * freq * time)}
bcos_n cos_n 0 v = {i(vzn_meter) * cos(2 * pi * freq * time)}

.include measure/fundamental.inc
.control
save v(sin_f) v(sin_n) v(cos_n)
tran 10n 20u 0 20n
meas tran sf integ v(sin_f) from=10u to=20u
meas tran sn integ v(sin_n) from=10u to=20u
meas tran cn integ v(cos_n) from=10u to=20u
let error_pct = sum_share_pct(sf, 0, sn, cn)
let zn_ratio = -in_phase(sn, cn, sf, 0)
print error_pct zn_ratio
.endc
.end
