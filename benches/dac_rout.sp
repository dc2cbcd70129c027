* trim dac output resistance
.include ../cells/trim_dac.spice
.include ../cells/bias.spice

.param vdd=1.8
.param code=0 offset=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* supply and bias
vsupply vdd 0 {vdd}
vbias_supply bias_supply vdd 0
.include bias_source.inc
renable vdd enable 1k
xbias vdd 0 ibias ib_follower ib_xbuffer ib_zmirror ib_cmloop ib_dac ib_zdac enable enable_n bias

* stand-in loads for the other bias outputs
xload_follower ib_follower ib_follower vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_xbuffer ib_xbuffer ib_xbuffer vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_zmirror ib_zmirror ib_zmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmloop ib_cmloop ib_cmloop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_zdac ib_zdac ib_zdac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* dac with x held by a source
vx x 0 {vdd/2+offset}
xdac vdd 0 x trim0 trim1 trim2 trim3 trim4 trim5 ib_dac enable enable_n trim_dac

.control
let current = vector(9)
let index = 0

* step codes 0, 32, 63 over x = vmid - 0.4 V, vmid, vmid + 0.4 V
* Each op starts from the const plot, so a failed op leaves no i(vx) to read and the run stops.
foreach code 0 32 63
  foreach offset -0.4 0 0.4
    alterparam code = $code
    alterparam offset = $offset
    reset
    setplot const
    op
    let const.current[const.index] = i(vx)
    let const.index = const.index + 1
    echo "dac_rout: code $code, x offset $offset V done"
    destroy
  end
end
setplot const

* reduce to figures
let rout_code0_mohm = 0.8/abs(current[2]-current[0])/1e6
let rout_code32_mohm = 0.8/abs(current[5]-current[3])/1e6
let rout_code63_mohm = 0.8/abs(current[8]-current[6])/1e6
let rout_min_mohm = rout_code0_mohm
if rout_code32_mohm < rout_min_mohm
  let rout_min_mohm = rout_code32_mohm
end
if rout_code63_mohm < rout_min_mohm
  let rout_min_mohm = rout_code63_mohm
end
let i_code0_na = current[1]*1e9
let i_zero_na = current[4]*1e9
let i_code63_na = current[7]*1e9
let lsb_na = (current[7]-current[1])/63*1e9

echo "rout_code0_mohm = $&rout_code0_mohm"
echo "rout_code32_mohm = $&rout_code32_mohm"
echo "rout_code63_mohm = $&rout_code63_mohm"
echo "rout_min_mohm = $&rout_min_mohm"
echo "i_code0_na = $&i_code0_na"
echo "i_code63_na = $&i_code63_na"
echo "i_zero_na = $&i_zero_na"
echo "lsb_na = $&lsb_na"
.endc
.end
