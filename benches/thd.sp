* giant_balance load-current distortion, floating 4 kOhm load, 50 kHz
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.include harness.inc
.param vdd=1.8

* input, 0.4 V peak at 50 kHz
vy y_source 0 dc {vdd/2} sin({vdd/2} 0.4 50k)
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* floating load with its ammeter
vload zp load_p 0
rload load_p zn 4k

.control
save i(vload)
* two whole periods after two of settling, 512 points
tran 78.125n 79.921875u 40u 20n
let signal = i(vload)
.endc
.include measure/thd.inc
.end
