* in-phase ratio and vector sum of fundamentals from quadrature integrals
.control
define in_phase(s, c, s_ref, c_ref) (s * s_ref + c * c_ref) / (s_ref * s_ref + c_ref * c_ref)
define sum_share_pct(s1, c1, s2, c2) 100 * sqrt((s1 + s2) ^ 2 + (c1 + c2) ^ 2) / sqrt(s1 * s1 + c1 * c1)
.endc
