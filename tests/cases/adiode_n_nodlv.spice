* adiode_n_nodlv.spice -- behavioural stand-in for adiode_n (tests/test_cmp_bench.py), not a design:
* adiode_n_standin.spice whose delivery segment never turns on: gd (and the pass switch on it) only
* with FEN high, so the bench's delay part (FEN = 1) sees it as adiode_n_standin.spice does (its trip
* ramps run with FEN low after the bias-alive pulse and find no trip point);
* ON follows the comparator (VRECT while it is on and EN is high), so the iq part's bias check passes.
* No delivery rule (nothing to hold). In the bench's delivery part (FEN = 0) gd stays low: benches/cmp.sp
* must say 'cmp: error:', print no dlv_ figure, print the figures of the other parts, and exit 1.
.subckt adiode_n B EN FEN ON VRECT VSS
Bc   nc  0 V = v(VSS) - v(B)
S1   ns  0 nc 0 scmp
.model scmp sw vt=6.5m vh=2.5m ron=1 roff=1e9
Vone one 0 1
R1   one ns 1k
Bs   s   0 V = u(0.5 - v(ns))
Cx   x   0 1p
Rx   x   0 1e12
Bx   0   x I = 1p/100n*v(s)*min(1, max(0, (1.1 - v(x))/1m)) - 1p/200n*(1 - v(s))*min(1, max(0, v(x)/1m))
Bg   g   0 V = v(s)*u(v(x) - 1) + (1 - v(s))*u(v(x) - 0.1)
Ben  ena  0 V = u(v(EN,VSS) - 0.5*v(VRECT,VSS))
Bfen fena 0 V = u(v(FEN,VSS) - 0.5*v(VRECT,VSS))
Bgd  gdi 0 V = v(VRECT,VSS) * v(ena) * v(g) * v(fena)
Rgd  gdi gd 1k
Cgd  gd  0 1p
Bgf  gfi 0 V = v(VRECT,VSS) * v(ena) * v(g) * v(fena)
Rgf  gfi gf 1k
Cgf  gf  0 1p
Bon  ON VSS V = v(VRECT,VSS) * v(ena) * v(g)
Bq   VRECT VSS I = 1u * v(ena)
Bsc  sc  0 V = v(gd,VSS)/v(VRECT,VSS)
Sp   B   VSS sc 0 spass
.model spass sw vt=0.25 vh=0.05 ron=2.5k roff=1e12
Dbd  VSS B dbody
.model dbody d is=1e-14 n=1
.ends
