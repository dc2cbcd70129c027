* giant_balance

.subckt giant_balance vdd vss vmid ibias y x zp zn trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable
xcore vdd vss vmid ibias y x x zp zn cm_net cm_net trim0 trim1 trim2 trim3 trim4 trim5
+ ztrim0 ztrim1 ztrim2 ztrim3 ztrim4 ztrim5 enable
+ giant_balance_core
.ends giant_balance
