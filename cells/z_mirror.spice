* inverting Z- mirrors and steering

.subckt z_mirror vdd vss feed_p feed_n zn cm_gate ib enable enable_n

* bias input, 4 units of 1.25 uA
* The input is cascoded like the steering source, so both see the same drain voltage.
xpibc ib vbp pib vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpib1 pib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpib2 pib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpib3 pib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpib4 pib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode bias, 1.25 uA
xpbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sets vbn so the mirror sources sit near 0.3 V
xnbn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascode bias, 1.25 uA
xnbp vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l=8 sets vbp low enough to keep the pmos mirror out of triode at the ss_cold peak. At l=4
* it had 0.21 V across there and its copy ran 0.5 percent low (transfer bench).
xpbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed level replica, about 1 uA
* The replica pair sits between two equal resistors, so mref lands at vdd/2 plus half
* the difference of the two gate-source drops. The common-gate inputs are 20 and 25 times
* wider than the replica devices, so at the 25 uA standby they repeat that level at the
* feed pins. The replica current falls at 1.62 V, which leaves feed_p about 0.11 V above
* vmid at ss, -40 C.
* The string opens at both ends when powered down, with switches of equal on-resistance.
xon_top replica_top enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrtop1 replica_top rt vss sky130_fd_pr__res_high_po w=0.35 l=128
xrtop2 rt vgn vss sky130_fd_pr__res_high_po w=0.35 l=128
xnrep vgn vgn mref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprep vgp vgp mref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbot1 vgp rb vss sky130_fd_pr__res_high_po w=0.35 l=128
xrbot2 rb replica_bottom vss sky130_fd_pr__res_high_po w=0.35 l=128
xon_bottom replica_bottom enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS mirror input, holds feed_p at the replica level
* feed_p still moves about 0.13 V over a full-scale cycle at tt, and the feed copy's
* cascode in x_buffer keeps that off the copy's drain
xpcg na vgp feed_p vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* wide cascode leaves 0.23 V across the reference at 125 uA
xn3 na vbn ns1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* NMOS mirror reference, 4 units, 125 uA with 0.23 V across at ss, -40 C
* l=4 halves the Vth spread of l=2, which set the balance under mismatch
xn1a ns1 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn1b ns1 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn1c ns1 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn1d ns1 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS mirror copy, 4 units
xn2a ns2 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2b ns2 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2c ns2 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2d ns2 na vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 zn vbn ns2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* PMOS mirror input, holds feed_n at the replica level
xncg pb vgn feed_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide cascode leaves 0.19 V across the reference at 125 uA
xp7 pb vbp ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* PMOS mirror reference, 5 units, 125 uA with 0.19 V across at ss, -40 C
* w=36 l=3.6 has 3.2 times the area of w=20 l=2, so 1.8 times less Vth spread at the same
* current density. Larger units lag ZN past the 1 percent of z_mirror_error at ff_hot.
xp5a ps1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp5b ps1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp5c ps1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp5d ps1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp5e ps1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58

* PMOS mirror copy, 5 units
xp6a ps2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp6b ps2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp6c ps2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp6d ps2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp6e ps2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=3.6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xp8 zn vbp ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* fixed steering source, 8 units, 10 uA
xpst1 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst2 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst3 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst4 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst5 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst6 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst7 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst8 pst ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpstc zn vbp pst vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering sink, 4 copies of the cm_loop load unit
* The cm_loop load unit (nfet_01v8 w=2 l=2) carries 2.5 uA with mid at vmid, so these
* 4 units draw 10 uA at that gate voltage and cancel the fixed source exactly there.
* The cascode holds them near 0.3 V, which the cascoded cm_loop loads also see.
xnsk1 nsk cm_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsk2 nsk cm_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsk3 nsk cm_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsk4 nsk cm_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Keep this cascode's gate small. nsk swings with cm_gate and reaches vbn through Cgs, and
* the nmos mirror near triode at its peak copies vbn into zn with a lag.
xnskc zn vbn nsk vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* common-mode pole
* cm_loop holds an equal capacitor on zp, so both outputs lag alike on a returned load
xczn zn vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* power-down, pmos gates to vdd and nmos gates to vss
* vgp and vgn turn the common-gate inputs off, and cm_gate the steering sink.
xoff_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbp vbp enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbn vbn enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vgp vgp enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vgn vgn enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pb pb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_na na enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_cm_gate cm_gate enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends z_mirror
