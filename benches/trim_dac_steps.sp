* trim dac code steps
.include ../cells/trim_dac.spice

.param vdd=1.8
.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* supply, powered up, switches held off through the driver's resistance
vsupply vdd 0 {vdd}
vground vss 0 0
renable vdd enable 1k
renable_n vss enable_n 1k

* bias reference diode, four cascoded 2.5 uA units from 10 uA
iref vdd reference 10u
xres_cascode reference gate vss sky130_fd_pr__res_high_po w=0.35 l=16
xreference_cascode_u0 gate reference reference_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u0 reference_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_cascode_u1 gate reference reference_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u1 reference_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_cascode_u2 gate reference reference_tail_u2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u2 reference_tail_u2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_cascode_u3 gate reference reference_tail_u3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u3 reference_tail_u3 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ib_dac output stage of the bias cell, 5 uA
xdac_cascode_u0 ib reference dac_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_source_u0 dac_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac_cascode_u1 ib reference dac_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_source_u1 dac_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim code through 1 kOhm
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vcode4 code4 0 {vdd*bit4}
vcode5 code5 0 {vdd*bit5}
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k

* dac with x held at vmid
vx x 0 {vdd/2}
xdac vdd vss x trim0 trim1 trim2 trim3 trim4 trim5 ib enable enable_n trim_dac

.control
let current = vector(64)
let index = 0

* Step every code from its own operating point.
* Each op starts from the const plot, so a failed op leaves no i(vx) to read and the run stops.
while index < 64
  alterparam code = $&index
  reset
  setplot const
  op
  let const.current[const.index] = i(vx)
  let const.index = const.index + 1
  destroy
end
setplot const
echo "trim_dac_steps: 64 codes done"

* reduce to figures
let step = current[1] - current[0]
let step_error_lsb = abs(step - 127n) / 127n
let worst_code = 1
let k = 2
while k < 64
  let step = current[k] - current[k - 1]
  let error = abs(step - 127n) / 127n
  if error > step_error_lsb
    let step_error_lsb = error
    let worst_code = k
  end
  let k = k + 1
end
let lsb_na = (current[63] - current[0]) / 63 * 1e9
let i_code0_na = current[0] * 1e9
let i_code63_na = current[63] * 1e9
let worst_step_na = (current[worst_code] - current[worst_code - 1]) * 1e9

echo "step_error_lsb = $&step_error_lsb"
echo "worst_code = $&worst_code"
echo "worst_step_na = $&worst_step_na"
echo "lsb_na = $&lsb_na"
echo "i_code0_na = $&i_code0_na"
echo "i_code63_na = $&i_code63_na"
.endc
.end
