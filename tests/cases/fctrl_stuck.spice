* fctrl_stuck.spice -- behavioural stand-in for flip_ctrl (tests/test_fctrl_bench.py), not a design.
* HOFF_N never moves (held at VRECT): the bench must fail and print no figure of half N.
.subckt flip_ctrl ON_N ARM_N HON_N HOFF_N ON_P ARM_P HON_P HOFF_P VRECT VSS
xn ON_N ARM_N HON_N HOFF_N VRECT VSS fc_half stuck=1
xp ON_P ARM_P HON_P HOFF_P VRECT VSS fc_half
.ends flip_ctrl

* One half: seen, the timer node tmr (1 pF, rises at RATE V/s while seen is set, cleared in about 1 ns
* otherwise; the minimum on-time is over at tmr = 1 V), done, and the outputs through 1 kOhm into 1 pF.
* A latch node is a 1 pF capacitor pulled to its target (0 or 1) with 1 mS: it settles in about 1 ns.
* HOLD = 0 keeps done from setting; STUCK = 1 holds HOFF at VRECT.
.subckt fc_half ON ARM HON HOFF VRECT VSS rate=250k hold=1 stuck=0
Bsup   vr   0 V = v(VRECT, VSS)
Barm   armd 0 V = v(ARM, VSS) > 0.5*v(vr) ? 1 : 0
Bon    ond  0 V = v(ON, VSS) > 0.5*v(vr) ? 1 : 0
Bseen  0 seen I = 1m*((v(armd) > 0.5 && (v(ond) > 0.5 || v(seen) > 0.5) ? 1 : 0) - v(seen))
Cseen  seen 0 1p
Btmr   0 tmr I = v(seen) > 0.5 ? (v(tmr) < 1.5 ? rate*1p : 0) : -1m*v(tmr)
Ctmr   tmr  0 1p
Bdone  0 done I = 1m*(hold*(v(armd) > 0.5 && (v(done) > 0.5 || (v(seen) > 0.5 && v(tmr) > 1 && v(ond) < 0.5)) ? 1 : 0) - v(done))
Cdone  done 0 1p
Bhon   honi 0 V = v(vr)*(v(seen) > 0.5 && v(tmr) < 1 ? 1 : 0)
Rhon   honi HON 1k
Chon   HON  VSS 1p
Bhoff  hoffi 0 V = v(vr)*(stuck > 0.5 || v(armd) < 0.5 || v(done) > 0.5 ? 1 : 0)
Rhoff  hoffi HOFF 1k
Choff  HOFF VSS 1p
.ends fc_half
