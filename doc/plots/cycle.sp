* giant_balance output currents over one cycle, 10 kHz, 0.4 V peak input
.lib corners.lib tt
.include macro.inc
.option reltol=1e-4

* input, 0.4 V peak at 10 kHz
vy y_source 0 dc {vdd/2} sin({vdd/2} 0.4 10k)
ry y_source y 1k

xdut vdd vss vmid_bus ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable giant_balance

* load, 2 x 2 kOhm, with its centre floating for the first run
vzp_meter zp load_p 0
vzn_meter zn load_n 0
rload_p load_p centre 2k
rload_n load_n centre 2k
rcentre centre vmid_bus 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vzp_meter) i(vzn_meter)

* floating load, one cycle after 50 us of settling
tran 50n 150u 50u 100n
wrdata cycle_floating.txt i(vzp_meter) i(vzn_meter)

* The centre is returned through 1 mOhm, because the load must keep its topology between runs.
alter rcentre = 1m
tran 50n 150u 50u 100n
wrdata cycle_returned.txt i(vzp_meter) i(vzn_meter)
.endc
.end
