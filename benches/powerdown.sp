* giant_balance power-down, leakage, wake-up and edge charge
.include ../cells/giant_balance_core.spice
.include ../cells/giant_balance.spice
.param vdd=1.8

* supplies, reference and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vbias_supply bias_supply 0 {vdd}
.include bias_source.inc
vreference vmid_source 0 {vdd/2}
rreference vmid_source vmid_bus 10

* the DUT's own supply pin, apart from the bias source
vdd_meter vdd vdd_pin 0

* enable at logic level through the pin resistance
venable_level enable_level 0 pwl(0 1 1u 1)
benable enable_source 0 v = v(vdd) * v(enable_level)
renable enable_source enable 1k

* Y as an offset on VMID
vy y_source vmid_source 0
ry y_source y 1k

* trim codes through the pin resistance, Z- code held at 32
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 1
btrim0 trim_code0 0 v = v(vdd) * v(bit0)
btrim1 trim_code1 0 v = v(vdd) * v(bit1)
btrim2 trim_code2 0 v = v(vdd) * v(bit2)
btrim3 trim_code3 0 v = v(vdd) * v(bit3)
btrim4 trim_code4 0 v = v(vdd) * v(bit4)
btrim5 trim_code5 0 v = v(vdd) * v(bit5)
rtrim0 trim_code0 trim0 1k
rtrim1 trim_code1 trim1 1k
rtrim2 trim_code2 trim2 1k
rtrim3 trim_code3 trim3 1k
rtrim4 trim_code4 trim4 1k
rtrim5 trim_code5 trim5 1k
rztrim0 vss ztrim0 1k
rztrim1 vss ztrim1 1k
rztrim2 vss ztrim2 1k
rztrim3 vss ztrim3 1k
rztrim4 vss ztrim4 1k
rztrim5 vdd ztrim5 1k

xdut vdd_pin vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* pin ammeters, every load hangs behind them
vzp_meter zp zp_load 0
vzn_meter zn zn_load 0

* floating 4 kOhm load in two halves for its midpoint
rload_p zp_load load_mid 2k
rload_n load_mid zn_load 2k

* Randles electrode a side, body returned to VMID, detached until used
rseries_p zp_load interface_p 1e12
rcharge_p interface_p body 10k
cdouble_p interface_p body 100n
rseries_n zn_load interface_n 1e12
rcharge_n interface_n body 10k
cdouble_n interface_n body 100n
vbody_meter body vmid_bus 0

* pins held about VMID, detached until used
vhold_p hold_p vmid_source pwl(0 -0.2 1u -0.2)
rhold_p hold_p zp_load 1e12
vhold_n hold_n vmid_source pwl(0 -0.2 1u -0.2)
rhold_n hold_n zn_load 1e12

.control
set num_threads=1
* Gear integration, because trapezoidal ringing on the supply ammeter swings
* about 600 nA either way around a few nA of leakage.
option method=gear
* A failed operating point must stop the run, not fall back to a transient one.
optran 1 1 1 0 10u 0
save i(vdd_meter) i(vzp_meter) i(vzn_meter) v(x) v(y) v(load_mid) v(vmid_bus)

* X code by successive approximation on the floating load
* A bit is kept while the DC load current flows from ZP to ZN. A trial whose
* operating point failed, or whose X does not follow Y, spoils the search.
set code = 0
set bad_points = 0
foreach weight 32 16 8 4 2 1
  let candidate = $code + $weight
  let b0 = candidate - 2 * floor(candidate / 2)
  let b1 = floor(candidate / 2) - 2 * floor(candidate / 4)
  let b2 = floor(candidate / 4) - 2 * floor(candidate / 8)
  let b3 = floor(candidate / 8) - 2 * floor(candidate / 16)
  let b4 = floor(candidate / 16) - 2 * floor(candidate / 32)
  let b5 = floor(candidate / 32)
  alter vbit0 dc = $&b0
  alter vbit1 dc = $&b1
  alter vbit2 dc = $&b2
  alter vbit3 dc = $&b3
  alter vbit4 dc = $&b4
  alter vbit5 dc = $&b5
  set last_plot = $curplot
  op
  strcmp same_plot $curplot $last_plot
  if $sim_status ne 0 or $same_plot eq 0
    let bad = $bad_points + 1
  else
    let bad = $bad_points + (abs(v(x) - v(y)) gt 5m)
    let kept = $code + $weight * (i(vzp_meter) gt 0)
    set code = "$&kept"
  end
  set bad_points = "$&bad"
end
echo "x code $code, bad operating points $bad_points"

* hold the code found
let b0 = $code - 2 * floor($code / 2)
let b1 = floor($code / 2) - 2 * floor($code / 4)
let b2 = floor($code / 4) - 2 * floor($code / 8)
let b3 = floor($code / 8) - 2 * floor($code / 16)
let b4 = floor($code / 16) - 2 * floor($code / 32)
let b5 = floor($code / 32)
alter vbit0 dc = $&b0
alter vbit1 dc = $&b1
alter vbit2 dc = $&b2
alter vbit3 dc = $&b3
alter vbit4 dc = $&b4
alter vbit5 dc = $&b5

* trimmed draw, off and back on, Y at VMID (tran1)
alter @venable_level[pwl] = [ 0 1 10u 1 10.01u 0 60u 0 60.01u 1 ]
tran 20n 110u 0 100n
meas tran before avg i(vzp_meter) from=2u to=10u
meas tran off_supply avg i(vdd_meter) from=40u to=60u
meas tran after avg i(vzp_meter) from=100u to=110u
let off_supply_na = off_supply * 1e9
if $bad_points eq 0
  let trim_shift_na = abs(after - before) * 1e9
else
  let trim_shift_na = 999
end
let trimmed_na = before * 1e9
print off_supply_na trimmed_na trim_shift_na

* wake-up from a long power-down, Y at VMID + 0.2 V (tran2)
* The band is the largest of three errors, each scaled to 1 at its limit. A run
* that never settles reads 999 us, and its crossing is not searched.
alter vy dc = 0.2
alter @venable_level[pwl] = [ 0 0 1u 0 1.01u 1 ]
tran 20n 81u 0 100n
meas tran load_final find i(vzp_meter) at=81u
let follow_error = abs(v(x) - v(y)) / 5m
let centre_error = abs(v(load_mid) - v(vmid_bus)) / 10m
let load_error = abs(i(vzp_meter) - load_final) / (0.01 * abs(load_final))
let partial = (follow_error + centre_error + abs(follow_error - centre_error)) / 2
let band = (partial + load_error + abs(partial - load_error)) / 2
meas tran band_end find band at=81u
if band_end lt 1
  meas tran settled when band=1 fall=last
  let wake_us = (settled - 1u) * 1e6
else
  let wake_us = 999
end
print wake_us

* pin leakage and ZP-ZN resistance, pins held about VMID (tran3)
* ZP steps from -0.2 V to +0.2 V at 20 us with ZN held, then ZN steps at 40 us.
alter vy dc = 0
alter @venable_level[pwl] = [ 0 0 1u 0 ]
alter rload_p resistance=1e12
alter rload_n resistance=1e12
alter rhold_p resistance=1m
alter rhold_n resistance=1m
alter @vhold_p[pwl] = [ 0 -0.2 20u -0.2 20.01u 0.2 ]
alter @vhold_n[pwl] = [ 0 -0.2 40u -0.2 40.01u 0.2 ]
tran 20n 60u 0 100n
meas tran zp_low avg i(vzp_meter) from=10u to=20u
meas tran zn_low avg i(vzn_meter) from=10u to=20u
meas tran zp_high avg i(vzp_meter) from=30u to=40u
meas tran zn_low_zp_high avg i(vzn_meter) from=30u to=40u
meas tran zp_high_zn_high avg i(vzp_meter) from=50u to=60u
meas tran zn_high avg i(vzn_meter) from=50u to=60u
let zp_low_na = zp_low * 1e9
let zp_high_na = zp_high * 1e9
let zn_low_na = zn_low * 1e9
let zn_high_na = zn_high * 1e9
print zp_low_na zp_high_na zn_low_na zn_high_na
let largest = abs(zp_low)
let largest = (largest + abs(zp_high) + abs(largest - abs(zp_high))) / 2
let largest = (largest + abs(zn_low) + abs(largest - abs(zn_low))) / 2
let largest = (largest + abs(zn_high) + abs(largest - abs(zn_high))) / 2
let pin_leakage_na = largest * 1e9
print pin_leakage_na
let zn_change = abs(zn_low_zp_high - zn_low)
let zp_change = abs(zp_high_zn_high - zp_high)
let larger_change = (zn_change + zp_change + abs(zn_change - zp_change)) / 2
let from_zp_mohm = 0.4 / (zn_change + 1e-18) / 1e6
let from_zn_mohm = 0.4 / (zp_change + 1e-18) / 1e6
let zp_zn_resistance_mohm = 0.4 / (larger_change + 1e-18) / 1e6
print from_zp_mohm from_zn_mohm zp_zn_resistance_mohm

* charge per enable edge into Randles electrodes, Y at VMID (tran4)
alter rhold_p resistance=1e12
alter rhold_n resistance=1e12
alter rseries_p resistance=100
alter rseries_n resistance=100
alter @venable_level[pwl] = [ 0 1 1u 1 1.01u 0 101u 0 101.01u 1 ]
tran 20n 201u 0 100n
meas tran zp_falling integ i(vzp_meter) from=1u to=101u
meas tran zn_falling integ i(vzn_meter) from=1u to=101u
meas tran zp_rising integ i(vzp_meter) from=101u to=201u
meas tran zn_rising integ i(vzn_meter) from=101u to=201u
let zp_falling_pc = zp_falling * 1e12
let zn_falling_pc = zn_falling * 1e12
let zp_rising_pc = zp_rising * 1e12
let zn_rising_pc = zn_rising * 1e12
print zp_falling_pc zn_falling_pc zp_rising_pc zn_rising_pc
let largest = abs(zp_falling)
let largest = (largest + abs(zn_falling) + abs(largest - abs(zn_falling))) / 2
let largest = (largest + abs(zp_rising) + abs(largest - abs(zp_rising))) / 2
let largest = (largest + abs(zn_rising) + abs(largest - abs(zn_rising))) / 2
let edge_charge_pc = largest * 1e12
print edge_charge_pc
.endc
.end
