* adiode_n_vstep.spice -- behavioural stand-in of adiode_n for tests/test_cmp_bench.py, not a design
* adiode_n_standin.spice whose reference node cg follows dVRECT/dt: a 100 mV step on VRECT in
* 1 us moves its trip points by 10 mV, so B held 5 mV on the off side turns it on.
.subckt adiode_n B EN FEN FON HON HOFF ON VRECT VSS
* input levels
Bena ena  0 V = u(v(EN,VSS) - 0.5*v(VRECT,VSS))
Bfen fena 0 V = u(v(FEN,VSS) - 0.5*v(VRECT,VSS))
Bfon fona 0 V = u(v(FON,VSS) - 0.5*v(VRECT,VSS))
Bhon hona 0 V = u(v(HON,VSS) - 0.5*v(VRECT,VSS))
Bhof hofa 0 V = u(v(HOFF,VSS) - 0.5*v(VRECT,VSS))

* reference node cg, coupled to VRECT with 100 ns: 10 mV while VRECT slews at 0.1 V/us
Ccg  cg   VRECT 1p
Rcg  cg   VSS 100k

* comparator on cg - B, on above 9 mV and off below 4 mV
* Its control is scaled by 1000, because the switch's own step control lets the control move 50 mV
* a step, which at 1:1 let a flip's 20 ns steps release it about 9 ns early.
Bc   nc   0 V = 1k*(v(cg) - v(B))
S1   ns   0 nc 0 scmp
.model scmp sw vt=6.5 vh=2.5 ron=1 roff=1e9
Vone one  0 1
R1   one  ns 1k
Bs   s    0 V = u(0.5 - v(ns))

* delay, 100 ns on and 200 ns off
Cx   x    0 1p
Rx   x    0 1e12
Bx   0    x I = 1p/100n*v(s)*min(1, max(0, (1.1 - v(x))/1m)) - 1p/200n*(1 - v(s))*min(1, max(0, v(x)/1m))
Bg   g    0 V = v(ena)*(v(s)*u(v(x) - 1) + (1 - v(s))*u(v(x) - 0.1))

* gates and ON through 1 kOhm into 1 pF
Bgd  gdi  0 V = v(VRECT,VSS)*v(ena)*(1 - v(hofa))*max(v(g), v(hona))
Rgd  gdi  gd 1k
Cgd  gd   0 1p
Bgf  gfi  0 V = v(VRECT,VSS)*v(ena)*v(fena)*max(v(g), v(fona))
Rgf  gfi  gf 1k
Cgf  gf   0 1p
Bon  oni  0 V = v(VRECT,VSS)*v(g)
Ron  oni  ON 1k
Con  ON   0 1p

* supply current, pass switches on gd and gf, body diode
Bq   VRECT VSS I = 1u*v(ena)
Bsc  sc   0 V = v(gd,VSS)/v(VRECT,VSS)
Sp   B    VSS sc 0 spass
.model spass sw vt=0.25 vh=0.05 ron=2.5k roff=1e12
Bsf  sf   0 V = v(gf,VSS)/v(VRECT,VSS)
Sf   B    VSS sf 0 sflip
.model sflip sw vt=0.25 vh=0.05 ron=12 roff=1e12
Dbd  VSS  B dbody
.model dbody d is=1e-14 n=1
.ends
