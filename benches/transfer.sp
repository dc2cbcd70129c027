* giant_balance current transfer, load centre returned to VMID, 100 kHz
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.include harness.inc
.param vdd=1.8
.param freq=100k

* input, 0.4 V peak
vy y_source 0 dc {vdd/2} sin({vdd/2} 0.4 {freq})
ry y_source y 1k

* the reference pin carries I_X alone, so its ammeter reads it
vx_meter vmid_bus vmid_pin 0
xdut vdd vss vmid_pin ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* returned load with pin ammeters
vzp_meter zp load_p 0
vzn_meter zn load_n 0
rload_p load_p centre 2k
rload_n load_n centre 2k
vcentre_meter centre vmid_bus 0

* quadrature products for the fundamental
.include measure/quadrature.inc

.include measure/fundamental.inc
.control
save v(sin_x) v(cos_x) v(sin_p) v(cos_p) v(sin_n) v(cos_n)
tran 10n 20u 0 20n
meas tran sx integ v(sin_x) from=10u to=20u
meas tran cx integ v(cos_x) from=10u to=20u
meas tran sp integ v(sin_p) from=10u to=20u
meas tran cp integ v(cos_p) from=10u to=20u
meas tran sn integ v(sin_n) from=10u to=20u
meas tran cn integ v(cos_n) from=10u to=20u

* ratios from the in-phase parts, so a reversed output reads negative
let zp_ratio = in_phase(sp, cp, sx, cx)
let zn_ratio = -in_phase(sn, cn, sx, cx)
let balance_pct = sum_share_pct(sp, cp, sn, cn)
let ix_peak_ua = 2 * sqrt(sx * sx + cx * cx) / 10u * 1e6
print zp_ratio zn_ratio balance_pct ix_peak_ua
.endc
.end
