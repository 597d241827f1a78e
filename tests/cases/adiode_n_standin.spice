* adiode_n_standin.spice -- behavioural stand-in for adiode_n (tests/test_cmp_bench.py), not a design.
* Known answers for benches/cmp.sp: trip on at B = -9 mV (B falling), off at B = -4 mV (B rising);
* pass gates gd, gf rise 100 ns after the trip and fall 200 ns after it; gf only with FEN high;
* both low while EN is low; ON follows gd; 1 uA from VRECT while EN is high, none while it is low.
* 1. Comparator: ideal switch with hysteresis on v(VSS) - v(B): on above vt+vh = 9 mV, off below vt-vh = 4 mV;
*    s = 1 while on.
* 2. Delay: x integrates up at 1/(100 ns) while s = 1 and down at 1/(200 ns) while s = 0, held in 0..1.1 by
*    soft clamps. Gate high: with s = 1 once x > 1 (100 ns after s rose from x = 0), with s = 0 while
*    x > 0.1 (200 ns after s fell from x = 1.1).
* 3. Gates: VRECT times that, and EN (gf: and FEN), through 1 kOhm into 1 pF (the capacitor's truncation
*    error makes ngspice find the edge; VRECT/2 is crossed 0.7 ns after it).
* Internal nodes are not named en or fen: node names are case-blind, those would be the ports EN and FEN.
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
Bgd  gdi 0 V = v(VRECT,VSS) * v(ena) * v(g)
Rgd  gdi gd 1k
Cgd  gd  0 1p
Bgf  gfi 0 V = v(VRECT,VSS) * v(ena) * v(g) * v(fena)
Rgf  gfi gf 1k
Cgf  gf  0 1p
Eon  ON VSS gd 0 1
Bq   VRECT VSS I = 1u * v(ena)
.ends
