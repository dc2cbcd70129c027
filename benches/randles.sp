* giant_balance into Randles electrodes, 10 kHz, 10 pF on X
.include ../cells/giant_balance_core.spice
.include harness.inc
.param vdd=1.8
.param freq=10k

* input, 0.4 V peak at 10 kHz
vy y_source 0 dc {vdd/2} sin({vdd/2} 0.4 {freq})
ry y_source y 1k

* the reference pin carries I_X alone, so its ammeter reads it
vx_meter vmid_bus vmid_pin 0
xdut vdd vss vmid_pin ibias y x x_sense zp zn cm_drive cm_gate trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance_core
vx_probe x x_sense dc 0 ac 0
ix_probe 0 x dc 0 ac 0
vcm_probe cm_drive cm_gate dc 0 ac 0
icm_probe 0 cm_drive dc 0 ac 0
cx x vss 10p

* one Randles electrode a side, with pin ammeters
vzp_meter zp electrode_p 0
rseries_p electrode_p interface_p 100
rcharge_p interface_p body 10k
cdouble_p interface_p body 100n
vzn_meter zn electrode_n 0
rseries_n electrode_n interface_n 100
rcharge_n interface_n body 10k
cdouble_n interface_n body 100n
cpad_p zp vss 1f
cpad_n zn vss 1f

* body returned to VMID for the ratios, floated for the margins
rbody body body_return 1m
vbody_meter body_return vmid_bus 0

* quadrature products for the fundamental
.include measure/quadrature.inc

.include measure/loop_gain.inc
.include measure/fundamental.inc
.control
save v(sin_x) v(cos_x) v(sin_p) v(cos_p) v(sin_n) v(cos_n) v(x) v(cm_drive) i(vx_probe) i(vcm_probe)

* ratios on the returned body (tran1)
tran 50n 150u 0 100n
meas tran sx integ v(sin_x) from=50u to=150u
meas tran cx integ v(cos_x) from=50u to=150u
meas tran sp integ v(sin_p) from=50u to=150u
meas tran cp integ v(cos_p) from=50u to=150u
meas tran sn integ v(sin_n) from=50u to=150u
meas tran cn integ v(cos_n) from=50u to=150u
let zp_ratio = in_phase(sp, cp, sx, cx)
let zn_ratio = -in_phase(sn, cn, sx, cx)
print zp_ratio zn_ratio

* X loop margin, floating body, Y = VMID (ac1, ac2)
alter rbody resistance=1e12
alter vx_probe ac=1
ac dec 20 1k 1g
let v_probe = v(x)
let i_probe = i(vx_probe)
alter vx_probe ac=0
alter ix_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac1.v_probe, ac1.i_probe, v(x), i(vx_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac x_ugf when gain_db=0 fall=1
meas ac x_phase find gain_phase at=x_ugf
let x_pm_deg = 180 + x_phase
print x_pm_deg
alter ix_probe ac=0

* common-mode loop margin, no pad capacitance (ac3, ac4)
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac3.v_probe, ac3.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_bare when gain_db=0 fall=1
meas ac cm_phase_bare find gain_phase at=cm_ugf_bare
let cm_pm_deg = 180 + cm_phase_bare
print cm_pm_deg
alter icm_probe ac=0

* common-mode loop margin, 5 pF on each output (ac5, ac6)
alter cpad_p capacitance=5p
alter cpad_n capacitance=5p
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac5.v_probe, ac5.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_loaded when gain_db=0 fall=1
meas ac cm_phase_loaded find gain_phase at=cm_ugf_loaded
let cm_pm_deg = 180 + cm_phase_loaded
print cm_pm_deg
.endc
.end
