* giant_balance core with loop breaks

.subckt giant_balance_core vdd vss vmid ibias y x x_sense zp zn cm_drive cm_gate
+ trim0 trim1 trim2 trim3 trim4 trim5 ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable

* block currents, and enable_n for the power-down switches
xbias vdd vss ibias ib_follower ib_xbuffer ib_zmirror ib_cmloop ib_dac ib_zdac enable enable_n bias

* X loop
xfollower vdd vss y x_sense drive ib_follower enable enable_n follower
xbuffer vdd vss drive x zp feed_p feed_n ib_xbuffer enable enable_n x_buffer

* R_X, 4 kOhm to the reference
xrx x vmid vss sky130_fd_pr__res_high_po w=1.41 l=16.2

* inverting output and common mode
xzmirror vdd vss feed_p feed_n zn cm_gate ib_zmirror enable enable_n z_mirror
xcmloop vdd vss vmid zp zn cm_drive ib_cmloop enable enable_n cm_loop

* offset trims at X and at ZN
xdac vdd vss x trim0 trim1 trim2 trim3 trim4 trim5 ib_dac enable enable_n trim_dac
xzdac vdd vss zn ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 ib_zdac enable enable_n trim_dac

* wire loads between the blocks
* From the drawn macro's extraction less its leaves' own (capacitance only),
* rounded up to 5 fF. The macro's own LVS netlist drops these lines.
cwire_drive drive vss 15f
cwire_feed_p feed_p vss 40f
cwire_feed_n feed_n vss 20f
cwire_x x vss 80f
cwire_cm_drive cm_drive vss 15f
cwire_zp zp vss 55f
cwire_zn zn vss 60f
cwire_enable enable vss 85f
cwire_enable_n enable_n vss 80f

.ends giant_balance_core
