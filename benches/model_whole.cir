* supplies, reference and bias
* The ramps act in the closing transient only, since every op takes the dc values.
vsupply vdd 0 dc @VDD@ pwl(0 0 1u 0 11u @VDD@)
vground vss 0 0
vbias_supply bias_supply vdd 0
renable vdd enable 1k
vreference vmid_source 0 dc {vdd/2} pwl(0 0 1u 0 11u {vdd/2})
rreference vmid_source vmid_bus 10

* input through 1 kOhm, offset and ac on a series source
vy_mid y_mid 0 dc {vdd/2} pwl(0 0 1u 0 11u {vdd/2})
vy_offset y_source y_mid dc 0 ac 0
ry y_source y 1k

* the reference pin carries I_X alone, so its ammeter reads it
vx_meter vmid_bus vmid_pin 0

* codes through the pin resistance, 32 on both
* Bit 5 of X and bits 0 to 4 of Z- step at 20 us in the transient, from codes 0
* and 32 to codes 32 and 63.
vtrim0 code0 0 dc 0
vtrim1 code1 0 dc 0
vtrim2 code2 0 dc 0
vtrim3 code3 0 dc 0
vtrim4 code4 0 dc 0
vtrim5 code5 0 dc @VDD@ pwl(0 0 20u 0 20.01u @VDD@)
vztrim0 zcode0 0 dc 0 pwl(0 0 20u 0 20.01u @VDD@)
vztrim1 zcode1 0 dc 0 pwl(0 0 20u 0 20.01u @VDD@)
vztrim2 zcode2 0 dc 0 pwl(0 0 20u 0 20.01u @VDD@)
vztrim3 zcode3 0 dc 0 pwl(0 0 20u 0 20.01u @VDD@)
vztrim4 zcode4 0 dc 0 pwl(0 0 20u 0 20.01u @VDD@)
vztrim5 zcode5 0 dc @VDD@
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k
rtrim5 code5 trim5 1k
rztrim0 zcode0 ztrim0 1k
rztrim1 zcode1 ztrim1 1k
rztrim2 zcode2 ztrim2 1k
rztrim3 zcode3 ztrim3 1k
rztrim4 zcode4 ztrim4 1k
rztrim5 zcode5 ztrim5 1k

* The X loop is opened at x_sense by a series voltage probe and a shunt
* current probe, which carry nothing outside the loop-gain runs.
xdut vdd vss vmid_pin ibias y x x_sense zp zn cm_net cm_net trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance_core
vx_probe x x_sense dc 0 ac 0
ix_probe 0 x dc 0 ac 0

* test currents into X and ZN for the DC gains of the DAC paths
iinject_x 0 x dc 0
iinject_zn 0 zn dc 0

* load with pin ammeters
* The ops and ac runs return the centre by altering rreturn, because ngspice
* takes the switch as open in ac. The switch returns it in the transient.
vzp_meter zp load_p 0
rload_p load_p centre 2k
rload_n centre load_n 2k
vzn_meter zn load_n 0
rreturn centre vmid_bus 1e12
sreturn centre vmid_bus returned 0 return_switch
.model return_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
vreturn returned 0 dc 0 pwl(0 0 20u 0 20.01u 1)

.control
set num_threads=1

* KLU, and no plain Newton attempt before gmin stepping, cut each op by about
* a third here, with the same currents to the printed digits.
option klu
option noopiter
save i(vzp_meter) i(vzn_meter) i(vx_meter) v(x) v(vmid_pin) v(xdut.drive) i(vx_probe)

* X codes on the floating load
let code = 0
while code < 64
  let remainder = code
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = @VDD@ * floor(remainder / weight)
    let remainder = remainder - weight * floor(remainder / weight)
    alter vtrim$&bit dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  op
  let load_na = i(vzp_meter) * 1e9
  echo "x_point $&const.code $&load_na"
  destroy
  setplot const
  let code = code + 1
end
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = @VDD@

* DC gain from a current into X to the load
foreach current 4u -4u
  alter iinject_x dc = $current
  op
  let load_na = i(vzp_meter) * 1e9
  echo "x_inject $current $&load_na"
  destroy
end
alter iinject_x dc = 0

* stage curve and R_X over the input range
dc vy_offset -0.5 0.5 0.025
let point = 0
let drives = v(xdut.drive)
let x_currents = -i(vx_meter)
let acrosses = v(x) - v(vmid_pin)
while point < length(drives)
  let offset = -0.5 + 0.025 * point
  let drive = drives[point]
  let x_current_na = x_currents[point] * 1e9
  let across = acrosses[point]
  echo "stage_point $&offset $&drive $&x_current_na $&across"
  let point = point + 1
end
destroy
echo "stage sweep complete"

* X loop gain at 50 kHz from the two probes
* These are the first ac runs, so their plots are ac1 and ac2.
alter vx_probe ac = 1
ac lin 1 50k 50k
let v_probe = v(x)
let i_probe = i(vx_probe)
alter vx_probe ac = 0
alter ix_probe ac = 1
ac lin 1 50k 50k
let gain = return_ratio(ac1.v_probe, ac1.i_probe, v(x), i(vx_probe))
let loop_gain = mag(gain)
echo "x_loop_gain_50k $&loop_gain"
alter ix_probe ac = 0

* Z- codes on the returned load
alter rreturn = 1m
let code = 0
while code < 64
  let remainder = code
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = @VDD@ * floor(remainder / weight)
    let remainder = remainder - weight * floor(remainder / weight)
    alter vztrim$&bit dc = $&level
    let weight = weight / 2
    let bit = bit - 1
  end
  op
  let zn_na = i(vzn_meter) * 1e9
  echo "zn_point $&const.code $&zn_na"
  destroy
  setplot const
  let code = code + 1
end
alter vztrim0 dc = 0
alter vztrim1 dc = 0
alter vztrim2 dc = 0
alter vztrim3 dc = 0
alter vztrim4 dc = 0
alter vztrim5 dc = @VDD@

* DC gain from a current into ZN to the pin
foreach current 4u -4u
  alter iinject_zn dc = $current
  op
  let zn_na = i(vzn_meter) * 1e9
  echo "zn_inject $current $&zn_na"
  destroy
end
alter iinject_zn dc = 0

* DC transfer at VMID - 0.4 V, VMID and VMID + 0.4 V
dc vy_offset -0.4 0.4 0.4
let point = 0
let x_currents = -i(vx_meter)
let zp_currents = i(vzp_meter)
let zn_currents = i(vzn_meter)
while point < length(x_currents)
  let offset = -0.4 + 0.4 * point
  let x_current_na = x_currents[point] * 1e9
  let zp_na = zp_currents[point] * 1e9
  let zn_na = zn_currents[point] * 1e9
  echo "transfer_point $&offset $&x_current_na $&zp_na $&zn_na"
  let point = point + 1
end
destroy

* Z- mirror lag behind ZP at 1 MHz
alter vy_offset ac = 1
ac lin 1 1meg 1meg
let lag = ph(i(vzp_meter)) - ph(-i(vzn_meter))
echo "zn_lag_1meg $&lag"
alter vy_offset ac = 0

* Power up from rest with X code 0 on the floating load, then return the load
* and step to codes 32 and 63 at 20 us.
alter rreturn = 1e12
tran 20n 30u 0 100n uic
meas tran settled_load avg i(vzp_meter) from=17u to=20u
meas tran settled_zn avg i(vzn_meter) from=27u to=30u
let load_na = settled_load * 1e9
let zn_na = settled_zn * 1e9
echo "transient_x 0 $&load_na"
echo "transient_zn 63 $&zn_na"
echo "whole circuit complete"
.endc
