* supplies, references and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibench vdd ibias 10u
vreference vmid_source 0 {vdd/2}
rreference vmid_source vmid_bus 10

* trim code 32 through the pin resistance
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rtrim0 code_low trim0 1k
rtrim1 code_low trim1 1k
rtrim2 code_low trim2 1k
rtrim3 code_low trim3 1k
rtrim4 code_low trim4 1k
rtrim5 code_high trim5 1k
