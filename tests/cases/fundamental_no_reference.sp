* in-phase ratio against a reference that carries no current must fail
* expect_failure zp_ratio
vx_meter x 0 0
rx x 0 1k
vzn_meter n 0 0
rn n 0 1k
vzp_meter p 0 0
bp 0 p i = {100u * sin(2 * pi * 100k * time)}
.param freq=100k
.include ../../benches/measure/quadrature.inc
.include ../../benches/measure/fundamental.inc
.control
tran 10n 40u 0 20n
meas tran sx integ v(sin_x) from=20u to=40u
meas tran cx integ v(cos_x) from=20u to=40u
meas tran sp integ v(sin_p) from=20u to=40u
meas tran cp integ v(cos_p) from=20u to=40u
let zp_ratio = in_phase(sp, cp, sx, cx)
print zp_ratio
.endc
.end
