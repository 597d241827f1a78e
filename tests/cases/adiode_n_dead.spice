* adiode_n_dead.spice -- behavioural stand-in of adiode_n for tests/test_cmp_bench.py, not a design
* A cell whose bias never starts: ON stays low whatever B does, so gd rises only with HON and gf
* only with FON. The switches are those of adiode_n_standin.spice. 1 uA from VRECT while EN is high.
.subckt adiode_n B EN FEN FON HON HOFF ON VRECT VSS
* input levels
Bena ena  0 V = u(v(EN,VSS) - 0.5*v(VRECT,VSS))
Bfen fena 0 V = u(v(FEN,VSS) - 0.5*v(VRECT,VSS))
Bfon fona 0 V = u(v(FON,VSS) - 0.5*v(VRECT,VSS))
Bhon hona 0 V = u(v(HON,VSS) - 0.5*v(VRECT,VSS))
Bhof hofa 0 V = u(v(HOFF,VSS) - 0.5*v(VRECT,VSS))

* reference node cg, held at VSS
Rcg  cg   VSS 1k

* bias never starts, so g stays low
Bg   g    0 V = 0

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
