* supplies, references and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vbias_supply bias_supply 0 {vdd}
.include bias_source.inc
venable enable_source 0 {vdd}
renable enable_source enable 1k
vreference vmid_source 0 {vdd/2}
rreference vmid_source vmid_bus 10

* trim codes 32 through the pin resistance
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rtrim0 code_low trim0 1k
rtrim1 code_low trim1 1k
rtrim2 code_low trim2 1k
rtrim3 code_low trim3 1k
rtrim4 code_low trim4 1k
rtrim5 code_high trim5 1k
rztrim0 code_low ztrim0 1k
rztrim1 code_low ztrim1 1k
rztrim2 code_low ztrim2 1k
rztrim3 code_low ztrim3 1k
rztrim4 code_low ztrim4 1k
rztrim5 code_high ztrim5 1k
