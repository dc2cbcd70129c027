* supplies, references and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench vdd ibias 10u
vreference vmid_source 0 {vdd/2}
rreference vmid_source vmid_bus 10
vy y_source 0 {vdd/2}
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 giant_balance

* load with pin ammeters, floating until its centre is returned
vload zp load_p 0
rload_p load_p centre 2k
rload_n centre load_n 2k
vload_n zn load_n 0
rreturn centre vmid_bus 1e12

* tester controls at 0 and 1 V logic levels
vclock clock 0 pulse(0 1 10u 1n 1n 5u 10u)
vreset reset_n 0 pwl(0 1 1.2u 1 1.201u 0 2u 0 2.001u 1)
vstart start 0 pwl(0 0 15u 0 15.001u 1 25u 1 25.001u 0)
vload_code load 0 pwl(0 1 1u 1 1.001u 0)
vcode0 code_in0 0 pwl(0 1 1u 1)
vcode1 code_in1 0 pwl(0 1 1u 1)
vcode2 code_in2 0 pwl(0 1 1u 1)
vcode3 code_in3 0 pwl(0 1 1u 1)
vcode4 code_in4 0 pwl(0 1 1u 1)
vcode5 code_in5 0 pwl(0 0 1u 0)

* The tester's sign is that of the load voltage, high when current flows from ZP to ZN.
asign [%vd(zp zn)] [sign] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n

* SAR in Verilator; the vectors run from the top bit down
ainputs [code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 load start reset_n clock]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_start d_reset d_clock] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n
asar [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load sign d_start d_reset d_clock]
+ [d_at_limit d_done d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_sar
.model trim_sar d_cosim simulation="@SAR_LIBRARY@"
aoutputs [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_done d_at_limit]
+ [logic0 logic1 logic2 logic3 logic4 logic5 done at_limit] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* SAR outputs at supply level, through the pin resistance
blevel0 drive0 0 v = {v(logic0) * v(vdd)}
blevel1 drive1 0 v = {v(logic1) * v(vdd)}
blevel2 drive2 0 v = {v(logic2) * v(vdd)}
blevel3 drive3 0 v = {v(logic3) * v(vdd)}
blevel4 drive4 0 v = {v(logic4) * v(vdd)}
blevel5 drive5 0 v = {v(logic5) * v(vdd)}
rpin0 drive0 trim0 1k
rpin1 drive1 trim1 1k
rpin2 drive2 trim2 1k
rpin3 drive3 trim3 1k
rpin4 drive4 trim4 1k
rpin5 drive5 trim5 1k

* code seen at the DAC pins
bcode code 0 v = {(v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2)
+ + 8 * (v(trim3) > v(vdd) / 2) + 16 * (v(trim4) > v(vdd) / 2) + 32 * (v(trim5) > v(vdd) / 2)}

.control
save i(vload) i(vload_n) v(code) v(done) v(at_limit)

* search at the corner (tran1)
tran 20n 90u 0 100n
meas tran untrimmed avg i(vload) from=18u to=20u
meas tran trimmed avg i(vload) from=88u to=90u
meas tran found find v(code) at=89u
meas tran search_done find v(done) at=89u
meas tran search_at_limit find v(at_limit) at=89u
let untrimmed_na = abs(untrimmed) * 1e9
let trimmed_na = abs(trimmed) * 1e9
let trim_code = found
print untrimmed_na trimmed_na trim_code search_done search_at_limit

* found code on the load inputs, after one microsecond of its complement so
* that every SAR output changes in each new analysis
let bit0 = floor(found + 0.5) - 2 * floor((floor(found + 0.5)) / 2)
let rest = floor((floor(found + 0.5)) / 2)
let bit1 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit2 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit3 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit4 = rest - 2 * floor(rest / 2)
let rest = floor(rest / 2)
let bit5 = rest - 2 * floor(rest / 2)
let flip0 = 1 - bit0
let flip1 = 1 - bit1
let flip2 = 1 - bit2
let flip3 = 1 - bit3
let flip4 = 1 - bit4
let flip5 = 1 - bit5
alter @vcode0[pwl] = [ 0 $&flip0 1u $&flip0 1.001u $&bit0 ]
alter @vcode1[pwl] = [ 0 $&flip1 1u $&flip1 1.001u $&bit1 ]
alter @vcode2[pwl] = [ 0 $&flip2 1u $&flip2 1.001u $&bit2 ]
alter @vcode3[pwl] = [ 0 $&flip3 1u $&flip3 1.001u $&bit3 ]
alter @vcode4[pwl] = [ 0 $&flip4 1u $&flip4 1.001u $&bit4 ]
alter @vcode5[pwl] = [ 0 $&flip5 1u $&flip5 1.001u $&bit5 ]
alter @vload_code[pwl] = [ 0 1 1u 1 ]
alter @vreset[pwl] = [ 0 1 1u 1 ]
alter @vstart[pwl] = [ 0 0 1u 0 ]

* drift at -40 C (tran2)
option temp=-40
tran 20n 20u 0 100n
meas tran cold avg i(vload) from=18u to=20u
meas tran cold_code find v(code) at=19u

* drift at 85 C (tran3)
option temp=85
tran 20n 20u 0 100n
meas tran hot avg i(vload) from=18u to=20u
meas tran hot_code find v(code) at=19u

* drift at 1.62 V (tran4)
option temp=@TEMP@
alter vsupply dc=1.62
alter vreference dc=0.81
alter vy dc=0.81
tran 20n 20u 0 100n
meas tran low_supply avg i(vload) from=18u to=20u
meas tran low_supply_code find v(code) at=19u

* drift at 1.98 V (tran5)
alter vsupply dc=1.98
alter vreference dc=0.99
alter vy dc=0.99
tran 20n 20u 0 100n
meas tran high_supply avg i(vload) from=18u to=20u
meas tran high_supply_code find v(code) at=19u

* each meas sits in the plot of its own run
let drift_cold = abs(tran2.cold - tran1.trimmed)
let drift_hot = abs(tran3.hot - tran1.trimmed)
let drift_low = abs(tran4.low_supply - tran1.trimmed)
let drift_high = abs(high_supply - tran1.trimmed)
let drift_na = max(max(drift_cold, drift_hot), max(drift_low, drift_high)) * 1e9
let misses_temperature = (abs(tran2.cold_code - tran1.found) gt 0.5) + (abs(tran3.hot_code - tran1.found) gt 0.5)
let misses_supply = (abs(tran4.low_supply_code - tran1.found) gt 0.5) + (abs(high_supply_code - tran1.found) gt 0.5)
print drift_na

* found code on a returned load (tran6)
alter vsupply dc=@VDD@
alter vreference dc=@VMID@
alter vy dc=@VMID@
alter rreturn resistance=1m
tran 20n 20u 0 100n
meas tran returned_zp avg i(vload) from=18u to=20u
meas tran returned_zn avg i(vload_n) from=18u to=20u
meas tran returned_code find v(code) at=19u
let returned_zp_na = abs(returned_zp) * 1e9
let returned_zn_na = abs(returned_zn) * 1e9
let misses_returned = abs(returned_code - tran1.found) gt 0.5
let code_misses = tran5.misses_temperature + tran5.misses_supply + misses_returned
print returned_zp_na returned_zn_na code_misses
alter rreturn resistance=1e12

* untrimmed again on the same draw (tran7)
alter @vcode0[pwl] = [ 0 1 1u 1 ]
alter @vcode1[pwl] = [ 0 1 1u 1 ]
alter @vcode2[pwl] = [ 0 1 1u 1 ]
alter @vcode3[pwl] = [ 0 1 1u 1 ]
alter @vcode4[pwl] = [ 0 1 1u 1 ]
alter @vcode5[pwl] = [ 0 0 1u 0 ]
alter @vload_code[pwl] = [ 0 1 1u 1 1.001u 0 ]
alter @vreset[pwl] = [ 0 1 1.2u 1 1.201u 0 2u 0 2.001u 1 ]
tran 20n 20u 0 100n
meas tran repeated avg i(vload) from=18u to=20u
let draw_difference_na = abs(repeated - tran1.untrimmed) * 1e9
print draw_difference_na
.endc
