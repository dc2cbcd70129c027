* in-phase ratio and vector sum of fundamentals from quadrature integrals
.control
* Each current comes as the integrals of its products with sin and cos over
* whole periods. Note that a lone c would read as the speed of light here.
define in_phase(sine, cosine, sine_ref, cosine_ref) (sine * sine_ref + cosine * cosine_ref) / (sine_ref ^ 2 + cosine_ref ^ 2)
define sum_share_pct(sine_1, cosine_1, sine_2, cosine_2) 100 * sqrt((sine_1 + sine_2) ^ 2 + (cosine_1 + cosine_2) ^ 2) / sqrt(sine_1 ^ 2 + cosine_1 ^ 2)
.endc
