* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vbias_supply bias_supply vdd 0
renable vdd enable 1k
xbias vdd vss ibias ib_follower ib_xbuffer ib_zmirror ib_cmloop ib_dac ib_zdac enable enable_n bias

* stand-in loads for the other bias outputs
xload_follower ib_follower ib_follower vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_xbuffer ib_xbuffer ib_xbuffer vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_zmirror ib_zmirror ib_zmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmloop ib_cmloop ib_cmloop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one code on both DACs through the pin resistance
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k
rzcode0 code0 ztrim0 1k
rzcode1 code1 ztrim1 1k
rzcode2 code2 ztrim2 1k
rzcode3 code3 ztrim3 1k
rzcode4 code4 ztrim4 1k
rzcode5 code5 ztrim5 1k

* both outputs held at VMID, each source reads the current its DAC sources
vx_hold x_out 0 {vdd/2}
vzn_hold zn_out 0 {vdd/2}
xdac vdd vss x_out trim0 trim1 trim2 trim3 trim4 trim5 ib_dac enable enable_n trim_dac
xzdac vdd vss zn_out ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 ib_zdac enable enable_n trim_dac

.control
set num_threads=1
save i(vx_hold) i(vzn_hold)

* code 0, then each bit alone
foreach bit -1 0 1 2 3 4 5
  if $bit >= 0
    alter vcode$bit dc = @VDD@
  end
  op
  let x_na = i(vx_hold) * 1e9
  let zn_na = i(vzn_hold) * 1e9
  echo "dac_point $bit $&x_na $&zn_na"
  destroy
  if $bit >= 0
    alter vcode$bit dc = 0
  end
end
echo "dac sweep complete"
.endc
