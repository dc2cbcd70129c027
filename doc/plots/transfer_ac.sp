* giant_balance current transfer against frequency, load centre returned to VMID
.lib corners.lib tt
.include macro.inc
.option reltol=1e-4

* input at VMID with a unit ac drive
vy y_source 0 dc {vdd/2} ac 1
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vx_meter) i(vzp_meter) i(vzn_meter)
ac dec 20 1k 10meg

* I_X leaves through the ammeter on the vmid pin, so it reads negative there
let zp_ratio = i(vzp_meter) / (-i(vx_meter))
let zn_ratio = i(vzn_meter) / i(vx_meter)
let zp_magnitude = mag(zp_ratio)
let zn_magnitude = mag(zn_ratio)
let zp_phase = 180 / pi * cph(zp_ratio)
let zn_phase = 180 / pi * cph(zn_ratio)
wrdata transfer_ac.txt zp_magnitude zn_magnitude zp_phase zn_phase
.endc
.end
