# Crossings

The short benches are run once, outside CI, where the specification's ranges
cross: slow transistors cold at 1.62 V with resistors low (the largest current
in the least headroom), fast transistors hot at 1.62 V, and fast or slow
transistors hot with resistors high (the smallest current). The limits are the
specification's. `make crossings` reruns them and rewrites the table.

<!-- results: written by doc/results.py -->
<!-- end of results -->
