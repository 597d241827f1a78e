* adiode_n_gfslow.spice -- behavioural stand-in for adiode_n (tests/test_cmp_bench.py), not a design:
* adiode_n_standin.spice with gf behind 72 kOhm instead of 1 kOhm (into 1 pF): gf crosses VRECT/2
* ln(2) * 72 ns = 49.9 ns after gd on both edges. gd: 100 ns after the on trip, 200 ns after the off trip.
* Known answers: delay_n_on_ns = 150 (gf), delay_n_off_ns = 250 (gf), delay_n_ns = delay_n_low_ns = 250
* (off edge): the worse gate is gf, the worse edge the off edge.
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
Bdl  dla  0 V = v(ena)*(1 - v(fena))
Cq1  q1  0 1p
Rq1  q1  0 1e12
Bq1  0   q1 I = 1p/10n*v(dla)*u(v(g) - 0.5)*min(1, max(0, (1.1 - v(q1))/1m)) - 1p/10n*(1 - v(dla))*min(1, max(0, v(q1)/1m))
Ctm  tm  0 1p
Rtm  tm  0 1e12
Btm  0   tm I = 1p/200u*v(dla)*u(v(q1) - 0.5)*min(1, max(0, (1.1 - v(tm))/1m)) - 1p/10n*(1 - v(dla))*min(1, max(0, v(tm)/1m))
Cq2  q2  0 1p
Rq2  q2  0 1e12
Bq2  0   q2 I = 1p/10n*v(dla)*u(v(q1) - 0.5)*u(v(tm) - 1)*(1 - u(v(g) - 0.5))*min(1, max(0, (1.1 - v(q2))/1m)) - 1p/10n*(1 - v(dla))*min(1, max(0, v(q2)/1m))
Bgl  gl  0 V = (1 - u(v(q2) - 0.5))*max(v(g), u(v(q1) - 0.5)*(1 - u(v(tm) - 1)))
Bgd  gdi 0 V = v(VRECT,VSS) * v(ena) * (v(fena)*v(g) + (1 - v(fena))*v(gl))
Rgd  gdi gd 1k
Cgd  gd  0 1p
Bgf  gfi 0 V = v(VRECT,VSS) * v(ena) * v(g) * v(fena)
Rgf  gfi gf 72k
Cgf  gf  0 1p
Eon  ON VSS gd 0 1
Bq   VRECT VSS I = 1u * v(ena)
Bsc  sc  0 V = v(gd,VSS)/v(VRECT,VSS)
Sp   B   VSS sc 0 spass
.model spass sw vt=0.25 vh=0.05 ron=2.5k roff=1e12
Dbd  VSS B dbody
.model dbody d is=1e-14 n=1
.ends
