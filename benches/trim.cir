* supplies, references and bias
vsupply vdd 0 pwl(0 @VDD@ 1u @VDD@)
vground vss 0 0
vbias_supply bias_supply vdd 0
renable vdd enable 1k
breference vmid_source 0 v = v(vdd) / 2
rreference vmid_source vmid_bus 10
by y_source 0 v = v(vdd) / 2
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* load with pin ammeters
vload zp load_p 0
rload_p load_p centre 2k
rload_n centre load_n 2k
vload_n zn load_n 0

* The load centre is returned through a switch, so the X search, the Z-
* search and the write-back can each change the load within one transient.
sreturn centre vmid_bus returned 0 return_switch
.model return_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
vreturn returned 0 pwl(0 0 @RETURN@ 0 @RETURN_RISE@ 1)

* tester controls at 0 and 1 V logic levels
vclock clock 0 pulse(0 1 @X_EDGE@ 1n 1n @HALF_PERIOD@ @PERIOD@)
vreset reset_n 0 pwl(0 1 5n 1 6n 0 @RESET_END@ 0 @RESET_RISE@ 1)
vload_code load 0 pwl(0 0 1u 0)
vstart start 0 pwl(0 0 @X_START@ 0 @X_START_RISE@ 1 @X_START_END@ 1 @X_START_FALL@ 0
+ @Z_START@ 0 @Z_START_RISE@ 1 @Z_START_END@ 1 @Z_START_FALL@ 0)
vtarget target 0 pwl(0 0 @RETURN@ 0 @RETURN_RISE@ 1)

* Codes on code_in switch from their complement to the codes at one instant,
* and every bit changes, because d_cosim posts an output only when it differs
* from the last one posted, which outlives the analysis.
vx_other x_other 0 31
vx_found x_found 0 31
vz_other z_other 0 31
vz_found z_found 0 31
vselect select 0 pwl(0 0 20n 0 21n 0)
bx_code x_code 0 v = v(select) > 0.5 ? v(x_found) : v(x_other)
bz_code z_code 0 v = v(select) > 0.5 ? v(z_found) : v(z_other)
.func bit(code, weight) {floor(floor(code + 0.5) / weight) - 2 * floor(floor(code + 0.5) / (2 * weight))}
bcode_in0 code_in0 0 v = bit(v(x_code), 1)
bcode_in1 code_in1 0 v = bit(v(x_code), 2)
bcode_in2 code_in2 0 v = bit(v(x_code), 4)
bcode_in3 code_in3 0 v = bit(v(x_code), 8)
bcode_in4 code_in4 0 v = bit(v(x_code), 16)
bcode_in5 code_in5 0 v = bit(v(x_code), 32)
bcode_in6 code_in6 0 v = bit(v(z_code), 1)
bcode_in7 code_in7 0 v = bit(v(z_code), 2)
bcode_in8 code_in8 0 v = bit(v(z_code), 4)
bcode_in9 code_in9 0 v = bit(v(z_code), 8)
bcode_in10 code_in10 0 v = bit(v(z_code), 16)
bcode_in11 code_in11 0 v = bit(v(z_code), 32)

* The tester's sign is that of the load voltage in the X search (high when
* current flows from ZP to ZN) and that of the ZN pin current in the Z-
* search (high when it flows into the pin, which vload_n reads as negative).
bsense sense 0 v = v(target) > 0.5 ? -1e6 * i(vload_n) : v(zp) - v(zn)
asign [%v(sense)] [sign] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n

* SAR in Verilator; the vectors run from the top bit down
ainputs [code_in11 code_in10 code_in9 code_in8 code_in7 code_in6
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 load target start reset_n clock]
+ [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_target d_start d_reset d_clock] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n
asar [d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_target sign d_start d_reset d_clock]
+ [d_at_limit d_done d_ztrim5 d_ztrim4 d_ztrim3 d_ztrim2 d_ztrim1 d_ztrim0
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] trim_sar
.model trim_sar d_cosim simulation="@SAR_LIBRARY@"
aoutputs [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5
+ d_ztrim0 d_ztrim1 d_ztrim2 d_ztrim3 d_ztrim4 d_ztrim5 d_done d_at_limit]
+ [logic0 logic1 logic2 logic3 logic4 logic5
+ zlogic0 zlogic1 zlogic2 zlogic3 zlogic4 zlogic5 done at_limit] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* SAR outputs at supply level, through the pin resistance
blevel0 drive0 0 v = v(logic0) * v(vdd)
blevel1 drive1 0 v = v(logic1) * v(vdd)
blevel2 drive2 0 v = v(logic2) * v(vdd)
blevel3 drive3 0 v = v(logic3) * v(vdd)
blevel4 drive4 0 v = v(logic4) * v(vdd)
blevel5 drive5 0 v = v(logic5) * v(vdd)
rpin0 drive0 trim0 1k
rpin1 drive1 trim1 1k
rpin2 drive2 trim2 1k
rpin3 drive3 trim3 1k
rpin4 drive4 trim4 1k
rpin5 drive5 trim5 1k
bzlevel0 zdrive0 0 v = v(zlogic0) * v(vdd)
bzlevel1 zdrive1 0 v = v(zlogic1) * v(vdd)
bzlevel2 zdrive2 0 v = v(zlogic2) * v(vdd)
bzlevel3 zdrive3 0 v = v(zlogic3) * v(vdd)
bzlevel4 zdrive4 0 v = v(zlogic4) * v(vdd)
bzlevel5 zdrive5 0 v = v(zlogic5) * v(vdd)
rzpin0 zdrive0 ztrim0 1k
rzpin1 zdrive1 ztrim1 1k
rzpin2 zdrive2 ztrim2 1k
rzpin3 zdrive3 ztrim3 1k
rzpin4 zdrive4 ztrim4 1k
rzpin5 zdrive5 ztrim5 1k

* codes seen at the DAC pins
bcode code 0 v = (v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2)
+ + 8 * (v(trim3) > v(vdd) / 2) + 16 * (v(trim4) > v(vdd) / 2) + 32 * (v(trim5) > v(vdd) / 2)
bzcode zcode 0 v = (v(ztrim0) > v(vdd) / 2) + 2 * (v(ztrim1) > v(vdd) / 2) + 4 * (v(ztrim2) > v(vdd) / 2)
+ + 8 * (v(ztrim3) > v(vdd) / 2) + 16 * (v(ztrim4) > v(vdd) / 2) + 32 * (v(ztrim5) > v(vdd) / 2)

.control
set num_threads=1
option noinit
save i(vload) i(vload_n) v(code) v(zcode) v(done) v(at_limit)

* search X on the floating load, then Z- on the returned load (tran1)
tran 10n @SEARCH_STOP@ 0 @MAX_STEP@
meas tran untrimmed avg i(vload) from=@UNTRIMMED_SETTLED@ to=@UNTRIMMED_END@
meas tran untrimmed_x find v(code) at=@UNTRIMMED_END@
meas tran untrimmed_z find v(zcode) at=@UNTRIMMED_END@
meas tran x_found find v(code) at=@X_READ@
meas tran x_done find v(done) at=@X_READ@
meas tran x_limit find v(at_limit) at=@X_READ@
meas tran z_found find v(zcode) at=@Z_READ@
meas tran x_kept find v(code) at=@Z_READ@
meas tran z_done find v(done) at=@Z_READ@
meas tran z_limit find v(at_limit) at=@Z_READ@
let untrimmed_na = abs(untrimmed) * 1e9
let x_code_found = floor(x_found + 0.5)
let zn_code_found = floor(z_found + 0.5)
let x_search_done = floor(x_done + 0.5)
let zn_search_done = floor(z_done + 0.5)
let x_search_at_limit = floor(x_limit + 0.5)
let zn_search_at_limit = floor(z_limit + 0.5)
let x_code_kept = floor(x_kept + 0.5)
let misses = ((abs(untrimmed_x - 32) gt 0.5) + (abs(untrimmed_z - 32) gt 0.5)) gt 0
print untrimmed_na x_code_found x_search_done x_search_at_limit
print zn_code_found zn_search_done zn_search_at_limit x_code_kept

* hold both codes on load and code_in from here on
alter @vclock[pulse] = [ 0 1 1 1n 1n @HALF_PERIOD@ @PERIOD@ ]
alter @vreset[pwl] = [ 0 1 1u 1 ]
alter @vload_code[pwl] = [ 0 1 1u 1 ]
alter @vstart[pwl] = [ 0 0 1u 0 ]
alter @vtarget[pwl] = [ 0 0 1u 0 ]
alter @vreturn[pwl] = [ 0 0 1u 0 ]
alter @vselect[pwl] = [ 0 0 20n 0 21n 1 ]
alter vx_other dc = 63 - x_code_found
alter vx_found dc = x_code_found
alter vz_other dc = 63 - zn_code_found
alter vz_found dc = zn_code_found

* drift at -40 C (tran2)
option temp=-40
tran 10n @PHASE@ 0 @MAX_STEP@
meas tran cold avg i(vload) from=@SETTLED@ to=@PHASE@
meas tran cold_x find v(code) at=@PHASE@
meas tran cold_z find v(zcode) at=@PHASE@
let misses = ((abs(cold_x - tran1.x_code_found) gt 0.5) + (abs(cold_z - tran1.zn_code_found) gt 0.5)) gt 0

* drift at 85 C (tran3)
option temp=85
tran 10n @PHASE@ 0 @MAX_STEP@
meas tran hot avg i(vload) from=@SETTLED@ to=@PHASE@
meas tran hot_x find v(code) at=@PHASE@
meas tran hot_z find v(zcode) at=@PHASE@
let misses = ((abs(hot_x - tran1.x_code_found) gt 0.5) + (abs(hot_z - tran1.zn_code_found) gt 0.5)) gt 0

* Step the written-back codes through floating and returned, release load and
* reset for the untrimmed repeat on the same draw, then hold the codes again at
* 1.62 V and 1.98 V (tran4).
option temp=@TEMP@
alter @vreturn[pwl] = [ 0 0 @PHASE1@ 0 @PHASE1_STEP@ 1 @PHASE2@ 1 @PHASE2_STEP@ 0 ]
alter @vload_code[pwl] = [ 0 1 @LOAD3_END@ 1 @LOAD3_FALL@ 0 @PHASE3@ 0 @PHASE3_STEP@ 1 ]
alter @vreset[pwl] = [ 0 1 @PHASE2@ 1 @PHASE2_STEP@ 0 @RESET3_END@ 0 @RESET3_RISE@ 1 ]
alter @vsupply[pwl] = [ 0 @VDD@ @PHASE3@ @VDD@ @LOW_RAMP@ 1.62 @HIGH_AT@ 1.62 @HIGH_RAMP@ 1.98 ]
tran 10n @HIGH_END@ 0 @MAX_STEP@
meas tran trimmed avg i(vload) from=@SETTLED@ to=@PHASE1@
meas tran floating_x find v(code) at=@PHASE1@
meas tran floating_z find v(zcode) at=@PHASE1@
meas tran returned_zp avg i(vload) from=@SETTLED2@ to=@PHASE2@
meas tran returned_zn avg i(vload_n) from=@SETTLED2@ to=@PHASE2@
meas tran returned_x find v(code) at=@PHASE2@
meas tran returned_z find v(zcode) at=@PHASE2@
meas tran repeated avg i(vload) from=@SETTLED3@ to=@PHASE3@
meas tran repeated_x find v(code) at=@PHASE3@
meas tran repeated_z find v(zcode) at=@PHASE3@
meas tran low_supply avg i(vload) from=@LOW_SETTLED@ to=@HIGH_AT@
meas tran low_x find v(code) at=@HIGH_AT@
meas tran low_z find v(zcode) at=@HIGH_AT@
meas tran high_supply avg i(vload) from=@HIGH_SETTLED@ to=@HIGH_END@
meas tran high_x find v(code) at=@HIGH_END@
meas tran high_z find v(zcode) at=@HIGH_END@
let trimmed_na = abs(trimmed) * 1e9
let returned_zp_na = abs(returned_zp) * 1e9
let returned_zn_na = abs(returned_zn) * 1e9
print trimmed_na returned_zp_na returned_zn_na

* compare with the codes found, reading by reading
let misses = ((abs(floating_x - tran1.x_code_found) gt 0.5) + (abs(floating_z - tran1.zn_code_found) gt 0.5)) gt 0
let misses = misses + (((abs(returned_x - tran1.x_code_found) gt 0.5) + (abs(returned_z - tran1.zn_code_found) gt 0.5)) gt 0)
let misses = misses + (((abs(repeated_x - 32) gt 0.5) + (abs(repeated_z - 32) gt 0.5)) gt 0)
let misses = misses + (((abs(low_x - tran1.x_code_found) gt 0.5) + (abs(low_z - tran1.zn_code_found) gt 0.5)) gt 0)
let misses = misses + (((abs(high_x - tran1.x_code_found) gt 0.5) + (abs(high_z - tran1.zn_code_found) gt 0.5)) gt 0)
let code_misses = tran1.misses + tran2.misses + tran3.misses + misses

* each meas sits in the plot of its own run
let drift_cold = abs(tran2.cold - trimmed)
let drift_hot = abs(tran3.hot - trimmed)
let drift_low = abs(low_supply - trimmed)
let drift_high = abs(high_supply - trimmed)
let drift_na = max(max(drift_cold, drift_hot), max(drift_low, drift_high)) * 1e9
let draw_difference_na = abs(repeated - tran1.untrimmed) * 1e9
print drift_na code_misses draw_difference_na
.endc
