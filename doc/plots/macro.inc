* giant_balance netlist for the plots, drawn cells extracted

* leaves, from signoff extract
.include ../../build/extracted/bias.spice
.include ../../build/extracted/follower.spice
.include ../../build/extracted/x_buffer.spice
.include ../../build/extracted/z_mirror.spice
.include ../../build/extracted/cm_loop.spice
.include ../../build/extracted/trim_dac.spice

.include ../../cells/giant_balance_core.spice
.include ../../cells/giant_balance.spice
.include ../../benches/harness.inc
