* giant_balance start-up on a 10 us supply ramp, Y held off VMID
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.param vdd=1.8

* supplies, reference and bias ramp together from 1 us
vsupply vdd 0 pwl(0 0 1u 0 11u {vdd})
vground vss 0 0
vbias_supply bias_supply vdd 0
.include bias_source.inc
renable vdd enable 1k
vreference vmid_source 0 pwl(0 0 1u 0 11u {vdd/2})
rreference vmid_source vmid_bus 10

* trim codes 32 through the pin resistance
rtrim0 vss trim0 1k
rtrim1 vss trim1 1k
rtrim2 vss trim2 1k
rtrim3 vss trim3 1k
rtrim4 vss trim4 1k
rtrim5 vdd trim5 1k
rztrim0 vss ztrim0 1k
rztrim1 vss ztrim1 1k
rztrim2 vss ztrim2 1k
rztrim3 vss ztrim3 1k
rztrim4 vss ztrim4 1k
rztrim5 vdd ztrim5 1k

* Y sits 0.2 V off VMID, so a dead X loop shows as |V_X - V_Y|
vy_mid y_base 0 pwl(0 0 1u 0 11u {vdd/2})
vy_offset y_source y_base pwl(0 0 1u 0 11u 0.2)
ry y_source y 1k

* the reference pin carries I_X alone, so its ammeter reads it
vx_meter vmid_bus vmid_pin 0
xdut vdd vss vmid_pin ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* floating load in two halves for its midpoint
vload zp load_p 0
rload_p load_p load_mid 2k
rload_n load_mid zn 2k

* settling error, below 1 once every condition holds
berror error 0 v = {max(max(abs(v(x) - v(y)) / 5m, abs(v(load_mid) - v(vmid_pin)) / 10m),
+ abs(i(vload) + i(vx_meter)) / (0.05 * abs(i(vx_meter)) + 10n))}

.control
save v(error)

* Y above VMID
* A run that never settles reads 999 us, and its crossing is not searched,
* because a meas that finds nothing voids the run.
tran 20n 80u 0 50n
meas tran error_end find v(error) at=80u
if error_end lt 1
  meas tran settled when v(error)=1 fall=last
  let settle_us = (settled - 1u) * 1e6
else
  let settle_us = 999
end
print settle_us

* Y below VMID
alter @vy_offset[pwl] = [ 0 0 1u 0 11u -0.2 ]
tran 20n 80u 0 50n
meas tran error_end_low find v(error) at=80u
if error_end_low lt 1
  meas tran settled_low when v(error)=1 fall=last
  let settle_us = (settled_low - 1u) * 1e6
else
  let settle_us = 999
end
print settle_us
.endc
.end
