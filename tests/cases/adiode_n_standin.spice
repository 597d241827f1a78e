* adiode_n_standin.spice -- behavioural stand-in for adiode_n (tests/test_cmp_bench.py), not a design.
* Known answers for benches/cmp.sp: trip on at B = -9 mV (B falling), off at B = -4 mV (B rising);
* pass gates gd, gf rise 100 ns after the trip and fall 200 ns after it; gf only with FEN high;
* both low while EN is low; ON follows gd; 1 uA from VRECT while EN is high, none while it is low.
* Pass device: a switch from B to VSS, 2.5 kOhm while gd is above 0.3 VRECT, open below 0.2 VRECT
* (so it is fully on when gd crosses VRECT/2), and a body diode VSS to B (IS = 1e-14 A, n = 1).
* Delivery rule, with FEN low only (the bench's bias-alive pulses and delay part run with FEN high and
* switch gd several times in one EN cycle): after the first turn-on gd stays high for a minimum on-time of 200 us;
* after that it follows the comparator, and once it has fallen (the release) it stays low until EN falls.
* 1. Comparator: ideal switch with hysteresis on v(VSS) - v(B): on above vt+vh = 9 mV, off below vt-vh = 4 mV;
*    s = 1 while on.
* 2. Delay: x integrates up at 1/(100 ns) while s = 1 and down at 1/(200 ns) while s = 0, held in 0..1.1 by
*    soft clamps. Gate high: with s = 1 once x > 1 (100 ns after s rose from x = 0), with s = 0 while
*    x > 0.1 (200 ns after s fell from x = 1.1).
* 3. Delivery rule (integrators like x, 1 pF each, reset within 10 ns while EN is low or FEN is high,
*    as the cell's latches are: dl = EN.!FEN): q1 rises in 10 ns
*    once g is high (first turn-on seen); tm rises 1 V in 200 us while q1 is high (minimum on-time over
*    when tm > 1); q2 rises in 10 ns while q1 is high, tm > 1 and g is low (released). With FEN low the
*    gate is g or (q1 and not tm > 1), and nothing while q2 is high.
* 4. Gates: VRECT times that, and EN (gf: and FEN), through 1 kOhm into 1 pF (the capacitor's truncation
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
Rgf  gfi gf 1k
Cgf  gf  0 1p
Eon  ON VSS gd 0 1
Bq   VRECT VSS I = 1u * v(ena)
Bsc  sc  0 V = v(gd,VSS)/v(VRECT,VSS)
Sp   B   VSS sc 0 spass
.model spass sw vt=0.25 vh=0.05 ron=2.5k roff=1e12
Dbd  VSS B dbody
.model dbody d is=1e-14 n=1
.ends
