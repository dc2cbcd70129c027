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

* trim DAC reference inputs, as in cells/trim_dac.spice
* The copy branch's cascode gate sits on ib, so it stays with its sink reference.
vmeter_dac dac ib_dac 0
xdac_res_pcas dac_pgate dac vss sky130_fd_pr__res_high_po w=0.35 l=40
xdac_ref_source dac_ref_tail dac_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=8 ad=6.67 as=6.67 pd=46.58 ps=46.58 m=4 mult=4
xdac_ref_cascode dac_pgate dac dac_ref_tail vdd sky130_fd_pr__pfet_01v8_lvt w=78 l=8 ad=22.62 as=22.62 pd=156.6 ps=156.6
xdac_copy_source dac_copy_tail dac_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xdac_copy_cascode dac_ncas dac dac_copy_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdac_res_ncas dac_ncas dac_ngate vss sky130_fd_pr__res_high_po w=0.35 l=170
xdac_sref_cascode dac_ngate dac_ncas dac_sref_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdac_sref_source dac_sref_tail dac_ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

vmeter_zdac zdac ib_zdac 0
xzdac_res_pcas zdac_pgate zdac vss sky130_fd_pr__res_high_po w=0.35 l=40
xzdac_ref_source zdac_ref_tail zdac_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=8 ad=6.67 as=6.67 pd=46.58 ps=46.58 m=4 mult=4
xzdac_ref_cascode zdac_pgate zdac zdac_ref_tail vdd sky130_fd_pr__pfet_01v8_lvt w=78 l=8 ad=22.62 as=22.62 pd=156.6 ps=156.6
xzdac_copy_source zdac_copy_tail zdac_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xzdac_copy_cascode zdac_ncas zdac zdac_copy_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xzdac_res_ncas zdac_ncas zdac_ngate vss sky130_fd_pr__res_high_po w=0.35 l=170
xzdac_sref_cascode zdac_ngate zdac_ncas zdac_sref_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xzdac_sref_source zdac_sref_tail zdac_ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
