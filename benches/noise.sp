* giant_balance output current noise, floating 4 kOhm load
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.include harness.inc
.param vdd=1.8

vy y_source 0 dc {vdd/2} ac 1
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5 giant_balance

* load current sensed at 1 V/A; the resistor's own noise circulates in the
* high-impedance loop, so the ammeter reads mostly the conveyor's noise
vload zp load_p 0
rload load_p zn 4k
hsense sense 0 vload 1

.control
noise v(sense) vy dec 10 1k 100k
setplot noise1
meas noise density find onoise_spectrum at=10k
let out_pa_rthz = density * 1e12
print out_pa_rthz
.endc
.end
