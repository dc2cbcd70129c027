* bias output currents against their share of ibias
.include ../cells/bias.spice
.param vdd=1.8

* supplies, and ibias from the pfet mirror through an ammeter
vsupply vdd 0 {vdd}
vground vss 0 0
vbias_supply bias_supply vdd 0
.include bias_source.inc
vmeter_ibias ibias ibias_pin 0

xdut vdd vss ibias_pin ib_follower ib_xbuffer ib_zmirror ib_cmloop ib_dac ib_zdac enable enable_n bias
renable vdd enable 1k

* follower input diodes
vmeter_follower follower ib_follower 0
xfollower_1 follower follower vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollower_2 follower follower vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* x buffer input diodes
vmeter_xbuffer xbuffer ib_xbuffer 0
xxbuffer_1 xbuffer xbuffer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xxbuffer_2 xbuffer xbuffer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Z- mirror cascoded input, with the cascode bias that it makes from ib
vmeter_zmirror zmirror ib_zmirror 0
xzmirror_cascode zmirror zmirror_vbp zmirror_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzmirror_1 zmirror_source zmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzmirror_2 zmirror_source zmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzmirror_3 zmirror_source zmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzmirror_4 zmirror_source zmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzmirror_pbn zmirror_vbn zmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzmirror_nbn zmirror_vbn zmirror_vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzmirror_nbp zmirror_vbp zmirror_vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzmirror_pbp zmirror_vbp zmirror_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode loop input diodes
vmeter_cmloop cmloop ib_cmloop 0
xcmloop_1 cmloop cmloop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcmloop_2 cmloop cmloop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* trim DAC references, ib at the cascode-gate end of the resistor
vmeter_dac dac ib_dac 0
xdac_resistor dac_gate dac vss sky130_fd_pr__res_high_po w=0.35 l=40
xdac_source dac_tail dac_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=39 mult=39
xdac_fraction dac_tail dac_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdac_cascode dac_gate dac dac_tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=39 mult=39

vmeter_zdac zdac ib_zdac 0
xzdac_resistor zdac_gate zdac vss sky130_fd_pr__res_high_po w=0.35 l=40
xzdac_source zdac_tail zdac_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=39 mult=39
xzdac_fraction zdac_tail zdac_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzdac_cascode zdac_gate zdac zdac_tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=39 mult=39

.control
op
let ibias_ua = i(vmeter_ibias) * 1e6
print ibias_ua v(follower) v(xbuffer) v(zmirror) v(cmloop) v(dac) v(zdac)

* each output over its share of the current into the pin
let input = i(vmeter_ibias)
let ratio = vector(6)
let ratio[0] = i(vmeter_follower) / input
let ratio[1] = i(vmeter_xbuffer) / input
let ratio[2] = 2 * i(vmeter_zmirror) / input
let ratio[3] = 2 * i(vmeter_cmloop) / input
let ratio[4] = 2 * i(vmeter_dac) / input
let ratio[5] = 2 * i(vmeter_zdac) / input
let error = abs(ratio - 1) * 100
print ratio
let error_pct = vecmax(error)
print error_pct
.endc
.end
