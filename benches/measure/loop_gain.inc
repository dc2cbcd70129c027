* loop gain from a series voltage probe and a shunt current probe
.control
* The probe's plus side faces the driving node, and the current probe feeds it.
* v1, i1 come from the voltage injection, v2, i2 from the current injection.
define return_ratio(v1, i1, v2, i2) -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
define spread(first, second, third) max(max(first, second), third) / min(min(first, second), third)
.endc
