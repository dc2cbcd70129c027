* bias
.subckt bias vdd vss ibias ib_follower ib_xbuffer ib_zmirror ib_cmloop ib_dac ib_zdac enable enable_n

* enable_n for the leaf switches
xenable_n_n enable_n enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n_p enable_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin switch
* It opens the pin from the diode, so a powered-down pin draws nothing. Pulling the
* diode's gate low instead would sink the whole bias current. The nfet alone, with its
* source near 0.9 V, dropped 0.63 V at ss, -40 C and 1.62 V and starved the source
* feeding the pin, so a pmos whose well sits on the pin carries the current there.
xpin_switch ibias enable reference vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin_switch_p ibias enable_n reference ibias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down, mirror and cascode gates to vss
xoff_gate gate enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_reference reference enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibias diode, 10 uA, behind the pin switch
* The resistor lifts the cascode gate 0.17 V above the mirror gate, so every source unit
* keeps 0.17 V of V_DS and each output stays within 1 percent down to 0.3 V at the pin.
* Sources are 2.5 uA units (w=8 l=8, 0.8 percent sigma) and cascodes run in weak inversion.
xres_cascode reference gate vss sky130_fd_pr__res_high_po w=0.35 l=16
xreference_cascode_u0 gate reference reference_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u0 reference_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_cascode_u1 gate reference reference_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u1 reference_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_cascode_u2 gate reference reference_tail_u2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u2 reference_tail_u2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference_cascode_u3 gate reference reference_tail_u3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_source_u3 reference_tail_u3 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower, 10 uA
xfollower_cascode_u0 ib_follower reference follower_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_source_u0 follower_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_cascode_u1 ib_follower reference follower_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_source_u1 follower_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_cascode_u2 ib_follower reference follower_tail_u2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_source_u2 follower_tail_u2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollower_cascode_u3 ib_follower reference follower_tail_u3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_source_u3 follower_tail_u3 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* x buffer, 10 uA
xxbuffer_cascode_u0 ib_xbuffer reference xbuffer_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxbuffer_source_u0 xbuffer_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xxbuffer_cascode_u1 ib_xbuffer reference xbuffer_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxbuffer_source_u1 xbuffer_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xxbuffer_cascode_u2 ib_xbuffer reference xbuffer_tail_u2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxbuffer_source_u2 xbuffer_tail_u2 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xxbuffer_cascode_u3 ib_xbuffer reference xbuffer_tail_u3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxbuffer_source_u3 xbuffer_tail_u3 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* z mirror, 5 uA
xzmirror_cascode_u0 ib_zmirror reference zmirror_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzmirror_source_u0 zmirror_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzmirror_cascode_u1 ib_zmirror reference zmirror_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzmirror_source_u1 zmirror_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* common-mode loop, 5 uA
xcmloop_cascode_u0 ib_cmloop reference cmloop_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmloop_source_u0 cmloop_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmloop_cascode_u1 ib_cmloop reference cmloop_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmloop_source_u1 cmloop_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim dac, 5 uA
xdac_cascode_u0 ib_dac reference dac_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_source_u0 dac_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac_cascode_u1 ib_dac reference dac_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_source_u1 dac_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Z- trim dac, 5 uA
xzdac_cascode_u0 ib_zdac reference zdac_tail_u0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzdac_source_u0 zdac_tail_u0 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xzdac_cascode_u1 ib_zdac reference zdac_tail_u1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzdac_source_u1 zdac_tail_u1 gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias
