* giant_balance netlist for the plots, drawn cells extracted

* drawn cells, from signoff extract
.include ../../build/extracted/follower.spice
.include ../../build/extracted/x_buffer.spice
.include ../../build/extracted/z_mirror.spice

* cells not drawn yet
.include ../../cells/bias.spice
.include ../../cells/cm_loop.spice
.include ../../cells/trim_dac.spice

.include ../../cells/giant_balance_core.spice
.include ../../cells/giant_balance.spice
.include ../../benches/harness.inc
