* cm_loop sense resistance, ZP and ZN to the midpoint, enable high
.include ../cells/cm_loop.spice
.param vdd=1.8
.param step=10m

* supplies, reference and enable
vsupply vdd 0 {vdd}
vground vss 0 0
vmid vmid 0 {vdd/2}
venable enable 0 {vdd}
venable_n enable_n 0 0

* ZP raised by the step, ZN held at VMID
iib_p ib_p 0 5u
vzp_p zp_p 0 {vdd/2 + step}
vzn_p zn_p 0 {vdd/2}
xsense_p vdd vss vmid zp_p zn_p drive_p ib_p enable enable_n cm_loop

* ZN raised by the step, ZP held at VMID
iib_n ib_n 0 5u
vzp_n zp_n 0 {vdd/2}
vzn_n zn_n 0 {vdd/2 + step}
xsense_n vdd vss vmid zp_n zn_n drive_n ib_n enable enable_n cm_loop

.control
set num_threads=1
op
let zp_kohm = (v(zp_p) - v(xsense_p.mid)) / -i(vzp_p) / 1k
let zn_kohm = (v(zn_n) - v(xsense_n.mid)) / -i(vzn_n) / 1k
let resistance_kohm = zp_kohm
if zn_kohm < zp_kohm
  let resistance_kohm = zn_kohm
end
print zp_kohm zn_kohm resistance_kohm
.endc
.end
