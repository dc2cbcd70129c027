* follower open-loop DC gain, drive held at its X-loop level
.include ../cells/follower.spice
.param vdd=1.8

* supplies and bias, 10 uA drawn from ib as the bias cell does
vsupply vdd 0 {vdd}
vground vss 0 0
iib ib 0 10u

* both inputs at VMID, the signal on y
vx x_sense 0 dc {vdd/2}
vy y 0 dc {vdd/2} ac 1
xdut vdd vss y x_sense drive ib enable enable_n follower

* powered up, switches held off through the driver's resistance
renable vdd enable 1k
renable_n vss enable_n 1k

* The X loop holds drive at the gate voltage of an output pmos unit at its
* idle current (3.75 uA), so a replica unit sets the level at each corner.
xreplica level level vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ireplica level 0 3.75u

* A servo takes up the follower's DC output current. Its filter corner sits
* near 1e-10 Hz, so it is open at the 10 Hz where the gain is read.
eerror error 0 drive level 1
rfilter error slow 1g
cfilter slow 0 1
gservo drive 0 slow 0 10m

.control
op
let drive_below_vdd = v(vdd) - v(drive)
let level_error_mv = (v(drive) - v(level)) * 1e3
print drive_below_vdd level_error_mv
ac lin 1 10 10
let gain_db = db(v(drive) / v(y))
print gain_db
.endc
.end
