* trim dac
* typed out by trim_dac_netlist.py
.subckt trim_dac vdd vss x trim0 trim1 trim2 trim3 trim4 trim5 ib enable enable_n

* pmos reference, 5 uA from ib
* Units are 127 nA (w=2 l=8 lvt, 2 percent sigma). The resistor holds the cascode gate
* 0.2 V below the mirror gate, so each unit keeps 0.2 V of V_SD and its cascode keeps
* 0.2 V at x = 1.21 V and 1.62 V. Cascodes are w=0.5 l=2 lvt in weak inversion.
xres_pcas pgate ib vss sky130_fd_pr__res_high_po w=0.35 l=40
xref_source ref_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=39 mult=39
* long device supplies the last 0.37 unit of 5 uA / 127 nA
xref_source_fraction ref_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=9 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref_cascode pgate ib ref_tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=39 mult=39

* sink reference, 8 units into 16 half units
* Half units are 63.5 nA (nfet w=1 l=8, 2 percent sigma), cascodes w=1 l=1.
xcopy_source copy_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xcopy_cascode ncas ib copy_tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xres_ncas ncas ngate vss sky130_fd_pr__res_high_po w=0.35 l=170
xsref_cascode ngate ncas sref_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xsref_source sref_tail ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* power-down, source gates and cascode gate to vdd, sink gate to vss
xoff_pgate pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ngate ngate enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drivers
xdriver_on_n_b0 on_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_on_p_b0 on_b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_off_n_b0 off_b0 on_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_off_p_b0 off_b0 on_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_on_n_b1 on_b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_on_p_b1 on_b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_off_n_b1 off_b1 on_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_off_p_b1 off_b1 on_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_on_n_b2 on_b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_on_p_b2 on_b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_off_n_b2 off_b2 on_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_off_p_b2 off_b2 on_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_on_n_b3 on_b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_on_p_b3 on_b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_off_n_b3 off_b3 on_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_off_p_b3 off_b3 on_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_on_n_b4 on_b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_on_p_b4 on_b4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_off_n_b4 off_b4 on_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_off_p_b4 off_b4 on_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_on_n_b5 on_b5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_on_p_b5 on_b5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_off_n_b5 off_b5 on_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_off_p_b5 off_b5 on_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steered units
* Each unit is steered to x or dumped to vss, never turned off, so its cascode stays
* biased. Switches are lvt (w=1 l=0.35) because at x = 0.41 V a gate at 0 V leaves
* them only 0.4 V to 0.6 V of V_SG.
* bit 0
xsource_b0 tail_b0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_b0 steer_b0 ib tail_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch_x_b0 x on_b0 steer_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_dump_b0 vss off_b0 steer_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xsource_b1 tail_b1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xcascode_b1 steer_b1 ib tail_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
xswitch_x_b1 x on_b1 steer_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xswitch_dump_b1 vss off_b1 steer_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* bit 2
xsource_b2 tail_b2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xcascode_b2 steer_b2 ib tail_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
xswitch_x_b2 x on_b2 steer_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xswitch_dump_b2 vss off_b2 steer_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* bit 3
xsource_b3 tail_b3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xcascode_b3 steer_b3 ib tail_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
xswitch_x_b3 x on_b3 steer_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xswitch_dump_b3 vss off_b3 steer_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* bit 4
xsource_b4 tail_b4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xcascode_b4 steer_b4 ib tail_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
xswitch_x_b4 x on_b4 steer_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xswitch_dump_b4 vss off_b4 steer_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* bit 5
xsource_b5 tail_b5 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xcascode_b5 steer_b5 ib tail_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
xswitch_x_b5 x on_b5 steer_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
xswitch_dump_b5 vss off_b5 steer_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* fixed sink, 63 half units
xsink_cascode x ncas sink_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=63 mult=63
xsink_source sink_tail ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=63 mult=63

* estimated wire loads, dropped when drawn
cwire_pgate pgate vss 40f
cwire_ib ib vss 40f
cwire_ngate ngate vss 20f
cwire_ncas ncas vss 20f
cwire_x x vss 30f
.ends trim_dac
