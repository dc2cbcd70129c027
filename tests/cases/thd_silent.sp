* THD measure on a load that carries no current must fail
* expect_failure thd_db
vload a 0 0
rload a 0 1k
.control
tran 78.125n 79.921875u 40u 20n
let signal = i(vload)
.endc
.include ../../benches/measure/thd.inc
.end
