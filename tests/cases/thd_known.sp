* THD measure on a current with a known third harmonic
* expect thd_db -40.01 -39.99
* expect fundamental_ua 99.9 100.1
vload a 0 0
bsource 0 a i = {100u * sin(2 * pi * 50k * time) + 1u * sin(3 * 2 * pi * 50k * time)}
.control
tran 78.125n 79.921875u 40u 20n
let signal = i(vload)
.endc
.include ../../benches/measure/thd.inc
.end
