* loop-gain measure on a loop with a known answer
* expect dc_gain 49.9 50.1
* expect crossing_khz 15800 16000
* expect worst_error_pct 0 0.01
* expect spread_up 2.999 3.001
* expect spread_down 2.999 3.001
* expect spread_middle 1.999 2.001
* An inverting gain of 100 drives 1 kOhm into 1 nF, loaded by 1 kOhm across
* the break, so T = 100 Z / (1 kOhm + Z) with Z = 1 kOhm || 1 nF, 50 at DC.
eamp a 0 0 y 100
rseries a x 1k
cload x 0 1n
rload y 0 1k
vprobe x y dc 0 ac 0
iprobe 0 x dc 0 ac 0
.include ../../benches/measure/loop_gain.inc
.control
alter vprobe ac=1
ac dec 20 1k 100meg
let v_probe = v(x)
let i_probe = i(vprobe)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1k 100meg
let gain = return_ratio(ac1.v_probe, ac1.i_probe, v(x), i(vprobe))
let exact = 100 / (1 + 1k * (1 / 1k + 2 * pi * frequency * 1n * j(1)))
let gain_db = db(gain)
meas ac crossing when gain_db=0 fall=1
let dc_gain = mag(gain)[0]
let crossing_khz = crossing / 1e3
let worst_error_pct = 100 * vecmax(mag(gain - exact) / mag(exact))
print dc_gain crossing_khz worst_error_pct
let spread_up = spread(1, 2, 3)
let spread_down = spread(3, 2, 1)
let spread_middle = spread(2, 3, 1.5)
print spread_up spread_down spread_middle
.endc
.end
