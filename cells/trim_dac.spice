* trim dac
* typed out by trim_dac_netlist.py
.subckt trim_dac vdd vss x trim0 trim1 trim2 trim3 trim4 trim5 ib enable enable_n

* pmos reference, 5 uA from ib
* Units are 127 nA (w=2 l=8 lvt, 2 percent sigma). The reference is four wide fingers
* at the units' current density, sized for a 127 nA step at tt, because it sets only the
* step's scale. The resistor holds the cascode gate 0.2 V below the mirror gate.
xres_pcas pgate ib vss sky130_fd_pr__res_high_po w=0.35 l=40
xref_source ref_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=8 ad=6.67 as=6.67 pd=46.58 ps=46.58 m=4 mult=4
xref_cascode pgate ib ref_tail vdd sky130_fd_pr__pfet_01v8_lvt w=78 l=8 ad=22.62 as=22.62 pd=156.6 ps=156.6

* sink reference, 8 units into a quarter of the sink
xcopy_source copy_tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xcopy_cascode ncas ib copy_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xres_ncas ncas ngate vss sky130_fd_pr__res_high_po w=0.35 l=170
xsref_cascode ngate ncas sref_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsref_source sref_tail ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down, source gates and cascode gate to vdd, sink gate to vss
xoff_pgate pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ngate ngate enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drivers
* The dump switch takes its bit straight from the pin, and the x switch its complement.
xdriver_n_b0 on_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p_b0 on_b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n_b1 on_b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p_b1 on_b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n_b2 on_b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p_b2 on_b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n_b3 on_b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p_b3 on_b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n_b4 on_b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p_b4 on_b4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver_n_b5 on_b5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriver_p_b5 on_b5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steered units
* A bit's units share one cascode and one switch pair. Each bit is steered to x or
* dumped to vss, never turned off, so its cascode stays biased.
* bit 0
xsource_b0 tail_b0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_b0 steer_b0 ib tail_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_x_b0 x on_b0 steer_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_dump_b0 vss trim0 steer_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xsource_b1 tail_b1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xcascode_b1 steer_b1 ib tail_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_x_b1 x on_b1 steer_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_dump_b1 vss trim1 steer_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2
xsource_b2 tail_b2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xcascode_b2 steer_b2 ib tail_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_x_b2 x on_b2 steer_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_dump_b2 vss trim2 steer_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3
xsource_b3 tail_b3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xcascode_b3 steer_b3 ib tail_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_x_b3 x on_b3 steer_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_dump_b3 vss trim3 steer_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
xsource_b4 tail_b4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xcascode_b4 steer_b4 ib tail_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswitch_x_b4 x on_b4 steer_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_dump_b4 vss trim4 steer_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 5
xsource_b5 tail_b5 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xcascode_b5 steer_b5 ib tail_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.6 ps=128.6
xswitch_x_b5 x on_b5 steer_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_dump_b5 vss trim5 steer_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed sink, 31.5 units
xsink_cascode x ncas sink_tail vss sky130_fd_pr__nfet_01v8 w=15.75 l=1 ad=4.567 as=4.567 pd=32.08 ps=32.08 m=4 mult=4
xsink_source sink_tail ngate vss vss sky130_fd_pr__nfet_01v8 w=15.75 l=8 ad=4.567 as=4.567 pd=32.08 ps=32.08 m=4 mult=4
.ends trim_dac
