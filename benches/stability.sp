* giant_balance loop stability, floating 4 kOhm load, 10 pF on X
.include ../cells/giant_balance_core.spice
.include harness.inc
.param vdd=1.8

* input held at a DC level
vy y_source 0 dc {vdd/2}
* y_level is y_source less the offset, so a negative offset raises Y
vy_offset y_source y_level dc 0
ry y_level y 1k

* Both loops are opened with a series voltage probe and a shunt current probe
* (two ac runs each), so the loading on either side of the break is kept.
xdut vdd vss vmid_bus ibias y x x_sense zp zn cm_drive cm_gate trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance_core
vx_probe x x_sense dc 0 ac 0
ix_probe 0 x dc 0 ac 0
vcm_probe cm_drive cm_gate dc 0 ac 0
icm_probe 0 cm_drive dc 0 ac 0
cx x vss 10p

* floating load, pad and trace capacitance on each output
rload zp zn 4k
cpad_p zp vss 1f
cpad_n zn vss 1f

.include measure/loop_gain.inc
.control
save v(x) v(cm_drive) i(vx_probe) i(vcm_probe)

* X loop at Y = VMID (ac1, ac2)
alter vx_probe ac=1
ac dec 20 1k 1g
let v_probe = v(x)
let i_probe = i(vx_probe)
alter vx_probe ac=0
alter ix_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac1.v_probe, ac1.i_probe, v(x), i(vx_probe))
let gain_db = db(gain)
let gain_mag = mag(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac ugf_mid when gain_db=0 fall=1
meas ac phase_mid find gain_phase at=ugf_mid
meas ac x_gain_50k find gain_mag at=50k
let x_pm_deg = 180 + phase_mid
let x_ugf_mid_mhz = ugf_mid / 1e6
print x_pm_deg x_ugf_mid_mhz x_gain_50k
alter ix_probe ac=0

* X loop at Y = VMID - 0.4 V (ac3, ac4)
alter vy_offset dc=0.4
alter vx_probe ac=1
ac dec 20 1k 1g
let v_probe = v(x)
let i_probe = i(vx_probe)
alter vx_probe ac=0
alter ix_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac3.v_probe, ac3.i_probe, v(x), i(vx_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac ugf_low when gain_db=0 fall=1
meas ac phase_low find gain_phase at=ugf_low
let x_pm_deg = 180 + phase_low
print x_pm_deg
alter ix_probe ac=0

* X loop at Y = VMID + 0.4 V (ac5, ac6)
alter vy_offset dc=-0.4
alter vx_probe ac=1
ac dec 20 1k 1g
let v_probe = v(x)
let i_probe = i(vx_probe)
alter vx_probe ac=0
alter ix_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac5.v_probe, ac5.i_probe, v(x), i(vx_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac ugf_high when gain_db=0 fall=1
meas ac phase_high find gain_phase at=ugf_high
let x_pm_deg = 180 + phase_high
print x_pm_deg
alter ix_probe ac=0

* crossover spread over the swing
* each meas sits in the plot of its own run
let x_ugf_spread = spread(ac2.ugf_mid, ac4.ugf_low, ac6.ugf_high)
let x_ugf_low_mhz = ac4.ugf_low / 1e6
let x_ugf_high_mhz = ac6.ugf_high / 1e6
print x_ugf_spread x_ugf_low_mhz x_ugf_high_mhz

* common-mode loop at three input levels, 0 and 5 pF on each output
* The signal current in the outputs moves the loop's gain and high poles, so each
* DC level stands for that point of the swing.

* Y = VMID, no pad capacitance (ac7, ac8)
alter vy_offset dc=0
alter cpad_p capacitance=1f
alter cpad_n capacitance=1f
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac7.v_probe, ac7.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_mid_bare when gain_db=0 fall=1
meas ac cm_phase_mid_bare find gain_phase at=cm_ugf_mid_bare
let cm_pm_deg = 180 + cm_phase_mid_bare
let cm_ugf_mhz = cm_ugf_mid_bare / 1e6
print cm_pm_deg cm_ugf_mhz
alter icm_probe ac=0

* Y = VMID, 5 pF on each output (ac9, ac10)
alter cpad_p capacitance=5p
alter cpad_n capacitance=5p
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac9.v_probe, ac9.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_mid_loaded when gain_db=0 fall=1
meas ac cm_phase_mid_loaded find gain_phase at=cm_ugf_mid_loaded
let cm_pm_deg = 180 + cm_phase_mid_loaded
let cm_ugf_mhz = cm_ugf_mid_loaded / 1e6
print cm_pm_deg cm_ugf_mhz
alter icm_probe ac=0

* Y = VMID + 0.4 V, 5 pF on each output (ac11, ac12)
alter vy_offset dc=-0.4
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac11.v_probe, ac11.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_high_loaded when gain_db=0 fall=1
meas ac cm_phase_high_loaded find gain_phase at=cm_ugf_high_loaded
let cm_pm_deg = 180 + cm_phase_high_loaded
let cm_ugf_mhz = cm_ugf_high_loaded / 1e6
print cm_pm_deg cm_ugf_mhz
alter icm_probe ac=0

* Y = VMID + 0.4 V, no pad capacitance (ac13, ac14)
alter cpad_p capacitance=1f
alter cpad_n capacitance=1f
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac13.v_probe, ac13.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_high_bare when gain_db=0 fall=1
meas ac cm_phase_high_bare find gain_phase at=cm_ugf_high_bare
let cm_pm_deg = 180 + cm_phase_high_bare
let cm_ugf_mhz = cm_ugf_high_bare / 1e6
print cm_pm_deg cm_ugf_mhz
alter icm_probe ac=0

* Y = VMID - 0.4 V, no pad capacitance (ac15, ac16)
alter vy_offset dc=0.4
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac15.v_probe, ac15.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_low_bare when gain_db=0 fall=1
meas ac cm_phase_low_bare find gain_phase at=cm_ugf_low_bare
let cm_pm_deg = 180 + cm_phase_low_bare
let cm_ugf_mhz = cm_ugf_low_bare / 1e6
print cm_pm_deg cm_ugf_mhz
alter icm_probe ac=0

* Y = VMID - 0.4 V, 5 pF on each output (ac17, ac18)
alter cpad_p capacitance=5p
alter cpad_n capacitance=5p
alter vcm_probe ac=1
ac dec 20 1k 1g
let v_probe = v(cm_drive)
let i_probe = i(vcm_probe)
alter vcm_probe ac=0
alter icm_probe ac=1
ac dec 20 1k 1g
let gain = return_ratio(ac17.v_probe, ac17.i_probe, v(cm_drive), i(vcm_probe))
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac cm_ugf_low_loaded when gain_db=0 fall=1
meas ac cm_phase_low_loaded find gain_phase at=cm_ugf_low_loaded
let cm_pm_deg = 180 + cm_phase_low_loaded
let cm_ugf_mhz = cm_ugf_low_loaded / 1e6
print cm_pm_deg cm_ugf_mhz
.endc
.end
