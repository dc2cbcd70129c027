* giant_balance function, floating 4 kOhm load, 10 kHz
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.include harness.inc
.param vdd=1.8

* input, 0.4 V peak at 10 kHz
vy y_source 0 dc {vdd/2} sin({vdd/2} 0.4 10k)
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* floating load with its ammeter
vload zp load_p 0
rload load_p zn 4k

.control
save i(vload)
tran 50n 150u 0 100n
meas tran load_pp pp i(vload) from=50u to=150u
let iload_ua = load_pp / 2 * 1e6
print iload_ua
.endc
.end
