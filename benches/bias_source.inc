* bias current into ibias from a pfet mirror
* An ideal source into a powered-down pin has no DC solution, so the copy has a real
* compliance. The deck supplies bias_supply, from which the reference branch draws.
ibias_reference bias_gate 0 10u
xbias_diode bias_gate bias_gate bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbias_copy ibias bias_gate vdd bias_supply sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
