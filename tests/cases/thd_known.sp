* THD measure on a current with a known third harmonic
vload a 0 0
bsource 0 a i = {100u * sin(2 * pi * 50k * time) + 1u * sin(3 * 2 * pi * 50k * time)}
.control
tran 78.125n 79.921875u 40u 20n
let signal = i(vload)
.endc
.include ../../benches/measure/thd.inc
.end
