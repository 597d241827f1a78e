* adiode_n_dead.spice -- behavioural stand-in for adiode_n that never switches (tests/test_cmp_bench.py):
* the comparator's bias never starts, so gd, gf and ON stay low whatever B does; 1 uA from VRECT with EN high.
* A body diode VSS to B (IS = 1e-14 A, n = 1), as in adiode_n_standin.spice, holds B near -0.5 V in the
* bench's delivery part.
* benches/cmp.sp must fail on it (exit code 1, 'cmp: error:' lines, no trip, delay, iq or dlv_ figure).
.subckt adiode_n B EN FEN ON VRECT VSS
Rgd  gd VSS 1k
Rgf  gf VSS 1k
Ron  ON VSS 1k
Bq   VRECT VSS I = 1u * u(v(EN,VSS) - 0.5*v(VRECT,VSS))
Dbd  VSS B dbody
.model dbody d is=1e-14 n=1
.ends
