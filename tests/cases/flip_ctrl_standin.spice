* flip_ctrl_standin.spice -- behavioural stand-in of flip_ctrl for tests/test_cmp_bench.py, not a design
* Per diode: ARM low resets (HON low, HOFF high). With ARM high the first ON high sets seen and HON
* is high for 4 us; after that the first ON low sets done and HOFF is high until ARM falls.
* The latches are integrators with soft clamps, 10 ns to set or reset.
.subckt flip_ctrl ON_N ARM_N HON_N HOFF_N ON_P ARM_P HON_P HOFF_P VRECT VSS
xn ON_N ARM_N HON_N HOFF_N VRECT VSS flip_ctrl_rule
xp ON_P ARM_P HON_P HOFF_P VRECT VSS flip_ctrl_rule
.ends

.subckt flip_ctrl_rule ONI ARMI HONO HOFFO VRECT VSS
* input levels
Barm arma 0 V = u(v(ARMI,VSS) - 0.5*v(VRECT,VSS))
Bon  ona  0 V = u(v(ONI,VSS) - 0.5*v(VRECT,VSS))

* seen, minimum on-time, done
Cs   seen 0 1p
Rs   seen 0 1e12
Bs   0 seen I = 1p/10n*v(arma)*v(ona)*min(1, max(0, (1.1 - v(seen))/1m)) - 1p/10n*(1 - v(arma))*min(1, max(0, v(seen)/1m))
Ct   tm   0 1p
Rt   tm   0 1e12
Bt   0 tm I = 1p/4u*v(arma)*u(v(seen) - 0.5)*min(1, max(0, (1.1 - v(tm))/1m)) - 1p/10n*(1 - v(arma))*min(1, max(0, v(tm)/1m))
Cd   done 0 1p
Rd   done 0 1e12
Bd   0 done I = 1p/10n*v(arma)*u(v(tm) - 1)*(1 - v(ona))*min(1, max(0, (1.1 - v(done))/1m)) - 1p/10n*(1 - v(arma))*min(1, max(0, v(done)/1m))

* outputs through 1 ns
Bho  hoi  0 V = v(VRECT,VSS)*u(v(seen) - 0.5)*(1 - u(v(tm) - 1))
Rho  hoi  HONO 1k
Cho  HONO 0 1p
Bhf  hfi  0 V = v(VRECT,VSS)*max(1 - v(arma), u(v(done) - 0.5))
Rhf  hfi  HOFFO 1k
Chf  HOFFO 0 1p
.ends
