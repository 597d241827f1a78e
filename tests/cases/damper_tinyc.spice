* damper_tinyc.spice -- behavioural stand-in of the pin-B damper for tests/test_cmp_bench.py, not a design
* damper_standin.spice with 0.2 pF, a twentieth of its capacitance, so it hardly damps the ring of L
* with the pin capacitance.
.subckt damper B VSS
Rd   B    d   14k
Cd   d    VSS 0.2p
.ends
