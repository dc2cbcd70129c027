* giant_balance output current noise, floating 4 kOhm load
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.include harness.inc
.param vdd=1.8

vy y_source 0 dc {vdd/2} ac 1
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* load current sensed at 1 V/A
* The load resistor's own noise sees both output resistances in series, so
* little of it reaches the ammeter.
vload zp load_p 0
rload load_p zn 4k
hsense sense 0 vload 1

.control
noise v(sense) vy lin 1 10k 10k
setplot noise1
let out_pa_rthz = onoise_spectrum * 1e12
print out_pa_rthz
.endc
.end
