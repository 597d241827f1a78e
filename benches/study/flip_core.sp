* flip_core.sp -- timflip model study: the series-flip rectifier on ideal elements (architecture 3.1, 3.3)
*
* README: study deck on ideal elements (ideal switches, behavioural comparators and control in
*   XSPICE digital primitives); it signs off nothing. Included by flip.sp, which gives node vrect
*   its store; the run folder's params.sp gives every .param below. The rectifier's output is node
*   vr, joined to vrect by flip.sp's ammeter.
*
* Pins A, B (transducer, from the source subcircuit of timflip.source), VRECT, VSS (node 0).
*   SW1 A-VRECT (node vr), SW2 A-VSS: ideal switches, on-resistance rsw, break before make by tdead.
*   D1 B-VRECT (node vr), D2 VSS-B: ideal switches, on-resistance rd, each driven by its comparator.
* Control, two states (architecture 3.3):
*   state P: SW2 on; D1 delivers while B > VRECT.  state N: SW1 on; D2 delivers while B < 0.
*   1. A delivery starts when its comparator says forward while armed, and ends on its fall (release),
*      judged only tmind after turn-on (L's current starts from zero). Each release changes the
*      state: P -> N on D1's release, N -> P on D2's.
*   2. At each state change the new switch turns on after tdead, and the flipping diode (D1 for
*      P -> N, D2 for N -> P) is forced on with it; the flip ends on that diode's comparator falling
*      (the loop current reversing), judged only tminf after the flip started.
*   3. After each flip, delivery detection is blanked for tblank (R1).
*   4. D1 and D2 are never on together (both held off while both are asked for).
* The comparators are switches on kc times their input: ngspice limits the time step as a
*   switch's control nears its threshold, so the current's reversal is found to within a few uA.
* Digital delays are 0.1 ns unless named.

.include ../../source/transducer.spice
Xsrc a b 0 transducer

S1  a vr gsw1 0 swsw
S2  a 0     gsw2 0 swsw
SD1 b vr gd1  0 swd
SD2 0 b     gd2  0 swd
.model swsw sw vt=0.5 vh=0.1 ron={rsw} roff=1e9
.model swd  sw vt=0.5 vh=0.1 ron={rd}  roff=1e9

* comparators: c1 = B above VRECT, c2 = B below VSS (a switch pulls a 1 V node low)
Vone one_a 0 1
Bk1 k1 0 V = {kc}*(v(b) - v(vrect))
Bk2 k2 0 V = {kc}*(-v(b))
Sc1 nc1a 0 k1 0 swc
Rc1 one_a nc1a 1k
Sc2 nc2a 0 k2 0 swc
Rc2 one_a nc2a 1k
.model swc sw vt=0 vh=0.01 ron=1 roff=1e9
Aadc [nc1a nc2a one_a] [nc1 nc2 one] adcz
.model adcz adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n)
Ac1 nc1 c1 inv
Ac2 nc2 c2 inv
Azero one zero inv

* state p (1 = P): toggles at the end of each delivery
Aend [dlv1 dlv2] dlvany or2
Anend dlvany dend inv
Astate np dend NULL NULL p np dffp
.model dffp d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=1 rise_delay=0.1n fall_delay=0.1n)

* switch gates, break before make
Ag2 p gs2 bbm
Ag1 np gs1 bbm
.model bbm d_buffer(rise_delay={tdead} fall_delay=0.1n)

* flip start: a 5 ns pulse on the rise of a switch gate sets that flip's latch
Ag1d gs1 gs1d dly
Ag2d gs2 gs2d dly
.model dly d_buffer(rise_delay=5n fall_delay=5n)
Ainv1 gs1d ngs1d inv
Ainv2 gs2d ngs2d inv
Afs1 [gs1 ngs1d] fs1 and2
Afs2 [gs2 ngs2d] fs2 and2
* flip end: the flipping diode's comparator falls, tminf or more after the start
Aflp1d flp1 flp1d tmf
Aflp2d flp2 flp2d tmf
.model tmf d_buffer(rise_delay={tminf} fall_delay=0.1n)
Afe1 [nc1 flp1d] fe1 and2
Afe2 [nc2 flp2d] fe2 and2
Aflp1 zero fe1 fs1 NULL flp1 nflp1 dffm
Aflp2 zero fe2 fs2 NULL flp2 nflp2 dffm
.model dffm d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)

* blanking: armed tblank after the last flip ended
Aflpany [flp1 flp2] flpany or2
Anflp flpany nflpany inv
Ablank nflpany armed blk
.model blk d_buffer(rise_delay={tblank} fall_delay=0.1n)
Aarm1 [p armed] arm1 and2
Aarm2 [np armed] arm2 and2

* deliveries: set on the rise of (comparator, 5 ns late, and armed), so also when armed while B is
* already past the rail; cleared on the comparator's fall once tmind has passed
Ac1d c1 c1d dly
Ac2d c2 c2d dly
Adlv1d dlv1 dlv1d tmd
Adlv2d dlv2 dlv2d tmd
.model tmd d_buffer(rise_delay={tmind} fall_delay=0.1n)
Ar1 [nc1 dlv1d] rst1 and2
Ar2 [nc2 dlv2d] rst2 and2
Ack1 [c1d arm1] ck1 and2
Ack2 [c2d arm2] ck2 and2
Adlv1 one ck1 NULL rst1 dlv1 ndlv1 dffm
Adlv2 one ck2 NULL rst2 dlv2 ndlv2 dffm

* diode gates: delivery or flip, never both diodes at once (a misfire of the control, as with
* too short a blanking, would otherwise short VRECT through D1 and D2)
Aq1 [dlv1 flp1] q1 or2
Aq2 [dlv2 flp2] q2 or2
Anq1 q1 nq1 inv
Anq2 q2 nq2 inv
Agd1 [q1 nq2] d1 and2
Agd2 [q2 nq1] d2 and2

.model or2 d_or(rise_delay=0.1n fall_delay=0.1n)
.model and2 d_and(rise_delay=0.1n fall_delay=0.1n)
.model inv d_inverter(rise_delay=0.1n fall_delay=0.1n)

Adac [gs1 gs2 d1 d2 p flp1 flp2 dlv1 dlv2] [gsw1 gsw2 gd1 gd2 pa flp1a flp2a dlv1a dlv2a] dacm
.model dacm dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
