* in-phase ratios and balance on currents with known gain and phase
* expect zp_ratio 0.9797 0.9800
* expect zn_ratio 0.9899 0.9901
* expect reversed_ratio -0.9901 -0.9899
* expect balance_pct 2.01 2.03
* Z+ is 0.98 of X leading by 1 degree, Z- is -0.99 of X, so the balance is
* |0.98 at 1 degree - 0.99| / 0.98 = 2.02 percent.
* I_X leaves through its ammeter, as at the core's vmid pin
vx_meter x 0 0
vzp_meter p 0 0
vzn_meter n 0 0
bx x 0 i = {100u * sin(2 * pi * 100k * time)}
bp 0 p i = {0.98 * 100u * sin(2 * pi * 100k * time + pi / 180)}
bn 0 n i = {-0.99 * 100u * sin(2 * pi * 100k * time)}
.param freq=100k
.include ../../benches/measure/quadrature.inc
.include ../../benches/measure/fundamental.inc
.control
tran 10n 40u 0 20n
meas tran sx integ v(sin_x) from=20u to=40u
meas tran cx integ v(cos_x) from=20u to=40u
meas tran sp integ v(sin_p) from=20u to=40u
meas tran cp integ v(cos_p) from=20u to=40u
meas tran sn integ v(sin_n) from=20u to=40u
meas tran cn integ v(cos_n) from=20u to=40u
let zp_ratio = in_phase(sp, cp, sx, cx)
let zn_ratio = -in_phase(sn, cn, sx, cx)
let reversed_ratio = in_phase(sn, cn, sx, cx)
let balance_pct = sum_share_pct(sp, cp, sn, cn)
print zp_ratio zn_ratio reversed_ratio balance_pct
.endc
.end
