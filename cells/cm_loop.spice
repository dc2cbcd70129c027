* common-mode sense and amplifier

.subckt cm_loop vdd vss vmid zp zn cm_drive ib enable enable_n

* midpoint sense, 257 kOhm a side, 206 kOhm with resistors low at -40 C
xrp1 zp sp vss sky130_fd_pr__res_high_po w=0.35 l=128
xrp2 sp mid_p vss sky130_fd_pr__res_high_po w=0.35 l=128
xrn1 zn sn vss sky130_fd_pr__res_high_po w=0.35 l=128
xrn2 sn mid_n vss sky130_fd_pr__res_high_po w=0.35 l=128

* sense cut, one transmission gate a side
* The gates open the sense path at the midpoint when powered down, so nothing joins zp to
* zn. The midpoint sits near vmid, where both halves of a gate conduct. A gate a side keeps
* the two sense legs equal, and the two in series cut the path twice.
xcut_p_n mid_p enable mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcut_p_p mid_p enable_n mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcut_n_n mid_n enable mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcut_n_p mid_n enable_n mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bypass the sense resistors, about 75 fF each
* The bypass lifts the sense pole above the crossover (6 to 7 MHz at the fast corners) and
* loads zp and zn alike.
xcsp zp mid sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn zn mid sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* returned-load twin of the z_mirror pole capacitor
xczp zp vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* bias input, 2 units of 2.5 uA
xpib1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpib2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 5 uA
* L = 4 keeps the copy at 5 uA with 0.2 V across at ss, -40 C and 1.62 V
xtail1 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail2 tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, mid side drives the diode that is not copied
* wide and short for headroom, the pair sources sit 0.22 V below vdd at ss, -40 C
xpma1 la mid tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpma2 la mid tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpva1 cm_drive vmid tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpva2 cm_drive vmid tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* diode loads, one unit each
* The z_mirror steering sink is 4 of these units on cm_drive, so it draws 4 x 2.5 uA
* = 10 uA when mid equals vmid and cancels its fixed source there.
xnla lla la vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlb llb cm_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load cascodes, so the load units sit near the sink drain voltage
xnca la la lla vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xncb cm_drive cm_drive llb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* power-down, bias to vdd and load gates to vss
xoff_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_la la enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_cm_drive cm_drive enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cm_loop
