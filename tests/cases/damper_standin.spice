* damper_standin.spice -- behavioural stand-in of the pin-B damper for tests/test_cmp_bench.py, not a design
* An ideal 14 kOhm in series with an ideal 4 pF from B to VSS, the values of xschem/damper.sch.
.subckt damper B VSS
Rd   B    d   14k
Cd   d    VSS 4p
.ends
