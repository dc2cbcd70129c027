* giant_balance quiescent power, Y at VMID, floating 4 kOhm load
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.include harness.inc
.param vdd=1.8

vy y_source 0 dc {vdd/2}
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance
rload zp zn 4k

* The bias input is drawn from vdd in the harness, so the supply ammeter counts it.
.control
save i(vsupply) v(vdd)
tran 100n 60u 0 200n
meas tran supply_current avg i(vsupply) from=50u to=60u
meas tran supply_voltage avg v(vdd) from=50u to=60u
let power_mw = -supply_current * supply_voltage * 1e3
print power_mw
.endc
.end
