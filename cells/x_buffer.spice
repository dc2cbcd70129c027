* x_buffer
.subckt x_buffer vdd vss drive x zp feed_p feed_n ib enable enable_n

* bias reference, 5 uA a unit
xib1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xib2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* source into drive and sink from gate_n, 2.5 uA each
* Any difference between the two flows out of the follower and shows as offset at X, so both
* are long and the sink has its own reference fed from the same pmos mirror.
xsg drive ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsr sink_ref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkr sink_ref sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkg gate_n sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos level-shift chain, 5 uA
xsn chain_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn2 chain_n chain_n diode_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn1 diode_n diode_n vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos level-shift chain, 5 uA
* The upper diode sits in its own well like the floating pmos, so the loop matches.
xkp chain_p sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdp1a diode_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xdp1b diode_p diode_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.33 l=2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24
xdp2 chain_p chain_p diode_p diode_p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* floating class-AB pair
* Each chain runs its upper diode at the current density of the floating device (4 times the
* width at 4 times the current) and its lower diode at that of an output unit, so the output
* pair idles at 37.5 uA. Keep the two densities tied when resizing either side.
* The idle current sets the X loop's second pole, and drive idles low enough that the
* follower's output branch keeps its V_DS at ff, 85 C.
xfp gate_n chain_p drive drive sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfn drive chain_n gate_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascode gate, x less one cascode drop, 2.5 uA a branch
* The follower and the diode above it share a source and a current, so replica_p repeats x
* without loading it. The replica pmos runs at the cascode current density at about 150 uA,
* so the copy drains sit within 50 mV of x while the pmos side conducts. Around and below
* mid-scale the gate runs into vss and the cascodes only pass the small pmos current.
xfl_p vdd x follow_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdr_p replica_p replica_p follow_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsr_p1 replica_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsr_p2 replica_p ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkf_p1 follow_p sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkf_p2 follow_p sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrc_p cascode_p cascode_p replica_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkc_p cascode_p sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Hold the gate up near feed_p less one nmos drop. Where the gate ran into vss, the Z+
* copies' drains followed zp while the feed copies' sat at feed_p, and their class-AB
* current differed by up to 0.4 uA in phase with the signal (ff_hot). Both clamps already
* conduct near standby, so they move the copies' V_DS with temperature and raise the
* trimmed drift to about 0.5 uA worst.
xcl_p vdd feed_p cascode_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode gate, x plus one cascode drop, 2.5 uA a branch
* Mirror image of the pmos side, so around and above mid-scale the gate runs into vdd.
xfl_n vss x follow_n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdr_n replica_n replica_n follow_n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsf_n1 follow_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsf_n2 follow_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkr_n1 replica_n sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkr_n2 replica_n sink_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrc_n cascode_n cascode_n replica_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc_n cascode_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Hold the gate down near feed_n plus one pmos drop, as on the pmos side.
xcl_n vss feed_n cascode_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos output, Z+ copy and feed copy, 10 units each, 125 uA at 0.3 V in ss cold
xpo1 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo2 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo4 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo5 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo6 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo7 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo8 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo9 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo10 x drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz1 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz2 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz3 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz4 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz5 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz6 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz7 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz8 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz9 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz10 copy_zp_p drive_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf1 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf2 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf3 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf4 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf5 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf6 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf7 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf8 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf9 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf10 copy_feed_p drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos copy cascodes, 0.2 V across at 125 uA in ss cold
xcz_p zp cascode_p copy_zp_p vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xcf_p feed_p cascode_p copy_feed_p vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* nmos output, Z+ copy and feed copy, 5 units each, 125 uA at 0.3 V in ss cold
xno1 x gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xno2 x gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xno3 x gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xno4 x gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xno5 x gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnz1 copy_zp_n gate_n_zp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnz2 copy_zp_n gate_n_zp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnz3 copy_zp_n gate_n_zp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnz4 copy_zp_n gate_n_zp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnz5 copy_zp_n gate_n_zp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf1 copy_feed_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf2 copy_feed_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf3 copy_feed_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf4 copy_feed_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf5 copy_feed_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* nmos copy cascodes, 0.13 V across at 125 uA in ss cold
xcz_n zp cascode_n copy_zp_n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcf_n feed_n cascode_n copy_feed_n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Z+ copy gate lag, one resistor a polarity
* The Z- mirrors make ZN lag by about 0.4 degrees at 100 kHz, and each resistor lags its
* Z+ copy group to match. The pmos copies stand for the nmos mirror, which the pmos feed
* copy drives, and the nmos copies for the pmos mirror. xrg_n (17.9 kOhm at tt) is longer
* than xrg_p (8.1 kOhm) because the pmos mirror has the larger units. On the drawn cells
* the transfer bench leaves at most 0.14 percent of quadrature at tt, ss_cold and ff_hot,
* centred between ss_cold and ff_hot, whose lags differ by about 0.26 percent.
xrg_p drive drive_zp vss sky130_fd_pr__res_high_po w=1.41 l=34
xrg_n gate_n gate_n_zp vss sky130_fd_pr__res_high_po w=1.41 l=75

* miller capacitor, 4.4 pF above the 2.3 pF to 3 pF gate load
* The 6 kOhm in series puts a left-half-plane zero near the second pole. A larger
* capacitor would buy margin only by losing loop gain at 50 kHz in ss cold.
xcm1 x miller sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcm2 x miller sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcm3 x miller sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xcm4 x miller sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
xrz miller drive vss sky130_fd_pr__res_high_po w=1.41 l=24.4

* power-down, pmos gates to vdd and nmos gates to vss
* drive and gate_n get switches of their own, because the output pair and its copies
* would otherwise hold about 15 uA each for milliseconds on the charge of those nodes.
* The chain gates are pulled too, so the floating pair cannot join drive to gate_n.
xoff_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_drive drive enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_gate_n gate_n enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_chain_p chain_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_chain_n chain_n enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_sink_ref sink_ref enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_cascode_p cascode_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_cascode_n cascode_n enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends x_buffer
