* fb_core.sp -- timflip model study: the active full bridge on ideal elements (architecture 3.2)
*
* README: study deck on ideal elements (ideal switches, behavioural comparators in XSPICE digital
*   primitives); it signs off nothing. Included by fb.sp, which gives node vrect its store; the run
*   folder's params.sp gives every .param below. The bridge's output is node vr, joined to vrect
*   by fb.sp's ammeter.
*
* Pins A, B (the source subcircuit of timflip.source), VRECT, VSS (node 0). Four active diodes,
*   each an ideal switch of on-resistance rd: D1 B-VRECT, D2 VSS-B, D3 A-VRECT, D4 VSS-A. Each turns
*   on when its comparator says it is forward (B > VRECT, B < 0, A > VRECT, A < 0) and off when the
*   comparator falls (its current reverses), judged only tmind after turn-on; after turning off it
*   is blanked for tblank, then turns on again if forward. No flip.
* The comparators are switches on kc times their input, as in flip_core.sp.
* Integration by gear: with a store capacitor, trapezoidal integration stopped on 'time step too
*   small' or ran for minutes at a wrong power (runs fb_load_r30k, r40k, r50k, r65k and r80k of the
*   first study run). The bridge has no flip, so gear's damping of the L-C_pin ring costs nothing
*   here; flip_core.sp keeps the trapezoidal rule for its ring.
.option method=gear

.include ../../source/transducer.spice
Xsrc a b 0 transducer

SD1 b vr gd1 0 swd
SD2 0 b     gd2 0 swd
SD3 a vr gd3 0 swd
SD4 0 a     gd4 0 swd
.model swd sw vt=0.5 vh=0.1 ron={rd} roff=1e9

Vone one_a 0 1
Bk1 k1 0 V = {kc}*(v(b) - v(vrect))
Bk2 k2 0 V = {kc}*(-v(b))
Bk3 k3 0 V = {kc}*(v(a) - v(vrect))
Bk4 k4 0 V = {kc}*(-v(a))
Sc1 nc1a 0 k1 0 swc
Sc2 nc2a 0 k2 0 swc
Sc3 nc3a 0 k3 0 swc
Sc4 nc4a 0 k4 0 swc
Rc1 one_a nc1a 1k
Rc2 one_a nc2a 1k
Rc3 one_a nc3a 1k
Rc4 one_a nc4a 1k
.model swc sw vt=0 vh=0.01 ron=1 roff=1e9
Aadc [nc1a nc2a nc3a nc4a one_a] [nc1 nc2 nc3 nc4 one] adcz
.model adcz adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n)
Ac1 nc1 c1 inv
Ac2 nc2 c2 inv
Ac3 nc3 c3 inv
Ac4 nc4 c4 inv

* each diode: set on the rise of (comparator and armed), so also when it is re-armed while forward;
* cleared when the comparator falls once tmind has passed since turn-on; re-armed tblank after it
* turned off (the L-C_pin ring after a release would fire it again at once)
Ac1d c1 c1d dly
Ac2d c2 c2d dly
Ac3d c3 c3d dly
Ac4d c4 c4d dly
.model dly d_buffer(rise_delay=5n fall_delay=5n)
Ad1d d1 d1d tmd
Ad2d d2 d2d tmd
Ad3d d3 d3d tmd
Ad4d d4 d4d tmd
.model tmd d_buffer(rise_delay={tmind} fall_delay=0.1n)
Ar1 [nc1 d1d] rst1 and2
Ar2 [nc2 d2d] rst2 and2
Ar3 [nc3 d3d] rst3 and2
Ar4 [nc4 d4d] rst4 and2
Aa1 nd1 arm1 blk
Aa2 nd2 arm2 blk
Aa3 nd3 arm3 blk
Aa4 nd4 arm4 blk
.model blk d_buffer(rise_delay={tblank} fall_delay=0.1n)
As1 [c1d arm1] ck1 and2
As2 [c2d arm2] ck2 and2
As3 [c3d arm3] ck3 and2
As4 [c4d arm4] ck4 and2
Ad1 one ck1 NULL rst1 d1 nd1 dffm
Ad2 one ck2 NULL rst2 d2 nd2 dffm
Ad3 one ck3 NULL rst3 d3 nd3 dffm
Ad4 one ck4 NULL rst4 d4 nd4 dffm
.model dffm d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)
.model and2 d_and(rise_delay=0.1n fall_delay=0.1n)
.model inv d_inverter(rise_delay=0.1n fall_delay=0.1n)

Adac [d1 d2 d3 d4] [gd1 gd2 gd3 gd4] dacm
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
