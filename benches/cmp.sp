* cmp.sp -- timflip bench cmp: adiode_n (COM_N, ground-referred active diode): trip points, offset, delay, iq, delivery
*
* Run standalone (tt, 27 C, VRECT 3.7 V; models and cell from the two includes below). ngspice must run
* in the kit's compatibility mode (hsa), as signoff runs it, so the run folder holds the kit's spinit:
*   mkdir -p build/bench_cmp && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/bench_cmp/.spiceinit
*   cd build/bench_cmp && ngspice -b ../../benches/cmp.sp
* Under signoff (bench "cmp" of signoff/rectifier.toml), which drops the two includes and sets models,
* temperature, cells and vdd per corner:
*   signoff sim signoff/rectifier.toml cmp --corner tt --schematic --samples 0 -j 2
*
* DUT: xdut bp EN FEN ON VRECT 0 adiode_n, fed from {vdd}; bp is pin B behind the 0 V ammeter Vam, whose
* other side is node B. Ideal sources on EN, FEN; logic high = VRECT. The ideal source Vb drives B through
* Bbs: 1 mOhm in parts 1-3 (B as Vb), open in part 4 from its half-sine's start (B free).
* Corner run or mismatch run: Vmm = MC_MM_SWITCH (signoff's header sets 1 in mismatch runs, 0 in corner
* runs; the kit's .lib sections standalone), read at the operating point. Mismatch runs skip pass 1.
* The comparator's bias starts on EN's rising edge: every transient starts with EN = 0 (operating point)
* and raises EN at 2 us (10 ns edge); the steps (part 2) raise it at 0.2 us (Venu's td = -1.8 us: at max
* step 2 ns the 1.8 us saved are 900 time points). Bias settling, studied on adiode_n's first drawing
* (commit 954bfd5): iq settled within 5 us of the edge (tt); delays with the first B step 5, 10 or 20 us
* after the edge agreed within 0.03 ns (ss_cold, ss_hot, ff_hot; 3.7 and 1.7 V). On the extracted cell
* of commit 41a2b66 (tt, ss_cold; runs of 2026-12-21, not kept): at 3.7 V a first step 5 us after the
* edge moved the delays by under 0.01 %; at 1.7 V it moved the on delay by +4.3 % (ss_cold), 10 and 20
* us agreed within 0.01 %. At the corner's vdd 5 and 10 us also agreed within 0.01 ns at ss_hot and
* ff_cold 3.7 V, ss_cold and ff_hot 5.0 V and mismatch sample 1 (tt). Since the delivery rule's
* drawing the cell ignores its comparator until rdy (t_p below), so the steps wait 20 us after the edge
* at the corner's vdd and 50 us at 1.7 V.
* The ramps start t_p + 10 us after t = 0 (t_p below), the iq means 40 us after the edge, the half-sine 20 us after it.
* Bias alive: before the ramp, B pulses to -60 mV for 2 us (t_p after t = 0, below) and gd must follow;
* the iq run ends with B at trip_on - 50 mV and ON must be high. Else the run fails (see below).
*
* Figures (name = number), at the corner's vdd (VRECT, 3.7 or 5.0 V) unless said:
*   trip_on_n_mv    B falling (fine ramp, EN = 1, FEN = 0: under the delivery rule): B where gd rises
*                   through VRECT/2, mV
*   trip_off_n_mv   B rising (fine ramp, after B has been held past the trip for longer than the
*                   minimum on-time): B where gd falls through VRECT/2, mV
*   offset_n_mv     = trip_off_n_mv: release point against 0 V (negative: releases before the current reverses)
*   delay_n_on_ns   turn-on edge: B held at trip_off + 50 mV steps (1 ns) to trip_on - 50 mV; from B crossing
*                   trip_on to the gate crossing VRECT/2, the worse of gd and gf (FEN = 1), ns
*   delay_n_off_ns  turn-off edge: B held at trip_on - 50 mV steps to trip_off + 50 mV; from B crossing
*                   trip_off to the gate crossing VRECT/2, the worse of gd and gf, ns
*   delay_n_ns      the worst of the four
*   iq_n_idle_ua    current drawn from VRECT, B = 0 V, FEN = 0, EN = 0 (operating point), uA
*   iq_n_en_ua      the same with EN = 1, mean over 40 to 60 us after EN's edge (corner runs only), uA
*   delay_n_low_ns  delay_n_ns again at VRECT = 1.7 V (trip points found again at 1.7 V, coarse ramp), ns;
*                   corner runs only
*   dlv_edges_n     delivery (part 4): rising edges of gd through VRECT/2 during the half-sine (1 for a
*                   cell that keeps the delivery rule: one turn-on, one release)
*   i_rel_n_ua      delivery: current out of pin B (pass device, forward positive) at the release, the last
*                   fall of gd through VRECT/2 in the half-sine; read at the last time point before it with
*                   gd above 0.95 VRECT, because during the gate's edge (1 to 2 ns) the pin current also
*                   carries the edge's coupling through the pass device (commit 41a2b66, tt: +4.0 uA just
*                   before the edge, -3.5 uA during it; the current at the crossing itself is a note), uA
*   v_b_min_n_mv    delivery: lowest B from the half-sine's start to the first rise of gd (turn-on), mV
* Lines 'm_... = ' are ngspice's meas results (intermediate, seconds or volts); 'cmp: ' lines are notes
* (VRECT used, kind of run, coarse trip points, per-gate delays, delivery times and lowest B).
* No figure is named delay_ns or offset_mv: row 'delay' reads cmp.delay_ns and waits for both diodes.
*
* Trip points in two ramps:
* 1. coarse, both supplies: B from +40 mV down to -60 mV and back, at 0.4 mV/us at the corner's vdd (it
*    only places the fine windows) and 0.2 mV/us at 1.7 V (it places the 50 mV steps), max step 1 us.
*    Lag against the fine trips (commit 41a2b66, tt and ss_cold 3.7 V): 0.9 to 1.8 mV at 0.4 mV/us,
*    0.5 to 1.0 mV at 0.2 mV/us (max step 0.5 us); the fine trips moved by under 0.003 mV. At 1.7 V
*    0.4 mV/us would move the coarse trips by 1 to 1.5 mV and the on delay by 1.5 to 1.9 % (1 mV of
*    overdrive is 2 % of 50 mV); 0.2 mV/us stays there.
* 2. fine, corner's vdd: 0.1 mV/us (max step 0.2 us: 0.02 mV of B a step) through a window from 4 mV
*    before to 3 mV past each coarse trip (1 mV before the 0.1 mV/us rate, which left ff_cold 3.7 V
*    and tt 5.0 V past the window's end), entered at 1 mV/us from the side that sets the right state; gd
*    must be in the right state at both ends of each window, else the run fails.
* Ramp-rate study on the second drawing (commit f763acd; ss_cold and ss_hot, 3.7 and 5.0 V, 0.1 to
* 0.0125 mV/us; its run folders were not kept): each halving of the rate moves a trip point by 0.63 to 0.68 of the
* previous move; extrapolated to zero rate the lag at 0.0125 mV/us is at most 0.22 mV (ss_cold 3.7 V
* turn-on, ss_hot 3.7 V turn-off), under 0.5 mV. At 0.05 mV/us it would be 0.48 to 0.54 mV, so at
* 0.1 mV/us about 0.8 mV (one more halving at 0.65 of the last move; not run on this drawing). The
* rate is 0.1 mV/us since the delivery rule's drawing (review C1): at 0.0125 mV/us its extracted cell
* took 43,348 time points in the fine ramp (tt 3.7 V; the comparator sits near its trip point for
* 400 us and every latch node is resolved), 227 CPU-s for the run. The lag puts the measured release
* point on the late side (more positive): row release_n_mc is judged on the safe side of it.
* Delay steps: max step 2 ns. Study on the first drawing (commit 954bfd5, tt; run folders not kept):
* worst gate, off edge 3.7 V 230.6 / 235.3 / 236.4 / 236.9 ns and on edge 1.7 V 105.2 / 119.1 / 118.6 /
* 118.6 ns at max step 20 / 5 / 2 / 0.5 ns: 2 ns within 0.5 % of converged, 20 ns 11 % short.
* Not repeated on later drawings, whose gate edges are slower. Hold times (commit 41a2b66, tt and
* ss_cold): the on step lasts 3 us at the corner's vdd (3 / 4 / 6 us agree within 0.01 %; 2 us gave
* +0.5 % (tt) and +2.2 % (ss_cold) on the off delay) and 6 us at
* 1.7 V, where the off delay falls with the time the comparator has been on: 4 us gave +0.9 % (tt) and
* +3.2 % (ss_cold) against 20 us, 6 us within 0.15 %. After the off step B stays 1.5 us (3 us at 1.7 V).
*
* Delivery (part 4; corner's vdd, also in mismatch runs; EN = 1, FEN = 0): 2 pF from B to VSS; EN rises
* at 2 us with B held at 0 V by Vb (a free B picks up +150 mV from EN's edge, commit 41a2b66); at 22 us
* Bbs opens and a half-sine of 70 uA peak at 200 Hz (one half period, 2.5 ms) is drawn out of B. The
* rising edges of gd are counted on the time points (samples above VRECT/2) and the count is checked by
* meas: rise number n and the last rise must be one crossing, and so must fall n and the last fall.
* Integration: Gear for this transient only (trapezoidal rings on the stiff gate and pin nodes at long
* steps: +-30 mV on gd and +-0.6 uA on the pin current at max step 0.2 us, commit 41a2b66), trapezoidal
* elsewhere. Max step 1 us: the chatter of a cell without the delivery rule runs at about 1 MHz and forces
* short steps itself; on commit 41a2b66 (tt) the count was 58 / 58 / 59 / 59 at max step 0.2 us (trap) /
* 1 us (trap) / 1 us (Gear) / 5 us (Gear), and a quiet on-state of 2.5 ms costs 2650 time points at
* 1 us, 5170 at 0.5 us.
*
* A check that can't run fails: every meas starts from a sentinel (1e99); a failed meas, a gate in the
* wrong state before or after an edge or a window, a negative delay, an iq that has not settled (the
* 40-50 us and 50-60 us means differ by more than 1 % + 1 nA), a gd that does not follow the -60 mV
* pulse or an ON that stays low at the end of the iq run (bias not started), a comparator that never
* switches, a delivery gate that is high before the half-sine, never rises or never falls again in it,
* or an edge count meas does not confirm prints 'cmp: error: ...', leaves the figures of that part and
* those that depend on it unprinted and ends ngspice with exit code 1.
* Cost since the delivery rule (repaired adiode_n, extracted; docs/budget.md): a corner run holds one
* operating point and seven transients (coarse, fine, steps, iq at vdd; coarse, steps at 1.7 V;
* delivery), a mismatch run four (no 1.7 V pass, no iq). Mismatch sample 9 at tt 3.7 V: 3,898 time
* points in the coarse ramp, 7,557 in the fine ramp, 13,596 in the delay steps, 4,941 in the delivery;
* 54.5 CPU-s alone. Corner runs 82 to 92 CPU-s (four at once on 8 cores). The whole sign-off run:
* 3,740 CPU-s. Before the delivery rule (commit 41a2b66): 17 to 26 CPU-s a run.
* Model loading: an operating point with signoff's header takes 0.65 CPU-s; this deck's .lib line
* (standalone runs) about 10 CPU-s.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/adiode_n.spice

.param vdd=3.7

Vdd   VRECT 0 {vdd}
* EN and FEN: ideal logic drivers at VRECT, v(VRECT) times a unit waveform (enu, fenu). enu rises at 2 us
* in 10 ns, with a corner every 0.2 ns to 2.030 us and every 1 ns to 2.060 us: each corner is a
* breakpoint, so the simulator resolves what happens during EN's edge. The first drawing (commit
* 954bfd5) started its bias by a pulse of a few ns on that edge, which ff_cold and one mismatch sample
* missed with long time steps; the current drawing starts it by sensing the bias (node run) and needs
* no such pulse. The breakpoints are kept for any start-up that acts on EN's edge; they cost about
* 300 time points.
* td = 0 here; part 2 sets it to -1.8 us (EN's edge at 0.2 us) and back to 0.
Venu  enu   0 PWL(0 0 2u 0 2000.2n 0.02 2000.4n 0.04 2000.6n 0.06 2000.8n 0.08 2001n 0.1 2001.2n 0.12
+ 2001.4n 0.14 2001.6n 0.16 2001.8n 0.18 2002n 0.2 2002.2n 0.22 2002.4n 0.24 2002.6n 0.26 2002.8n 0.28
+ 2003n 0.3 2003.2n 0.32 2003.4n 0.34 2003.6n 0.36 2003.8n 0.38 2004n 0.4 2004.2n 0.42 2004.4n 0.44
+ 2004.6n 0.46 2004.8n 0.48 2005n 0.5 2005.2n 0.52 2005.4n 0.54 2005.6n 0.56 2005.8n 0.58 2006n 0.6
+ 2006.2n 0.62 2006.4n 0.64 2006.6n 0.66 2006.8n 0.68 2007n 0.7 2007.2n 0.72 2007.4n 0.74 2007.6n 0.76
+ 2007.8n 0.78 2008n 0.8 2008.2n 0.82 2008.4n 0.84 2008.6n 0.86 2008.8n 0.88 2009n 0.9 2009.2n 0.92
+ 2009.4n 0.94 2009.6n 0.96 2009.8n 0.98 2010n 1 2010.2n 1 2010.4n 1 2010.6n 1 2010.8n 1 2011n 1
+ 2011.2n 1 2011.4n 1 2011.6n 1 2011.8n 1 2012n 1 2012.2n 1 2012.4n 1 2012.6n 1 2012.8n 1 2013n 1
+ 2013.2n 1 2013.4n 1 2013.6n 1 2013.8n 1 2014n 1 2014.2n 1 2014.4n 1 2014.6n 1 2014.8n 1 2015n 1
+ 2015.2n 1 2015.4n 1 2015.6n 1 2015.8n 1 2016n 1 2016.2n 1 2016.4n 1 2016.6n 1 2016.8n 1 2017n 1
+ 2017.2n 1 2017.4n 1 2017.6n 1 2017.8n 1 2018n 1 2018.2n 1 2018.4n 1 2018.6n 1 2018.8n 1 2019n 1
+ 2019.2n 1 2019.4n 1 2019.6n 1 2019.8n 1 2020n 1 2020.2n 1 2020.4n 1 2020.6n 1 2020.8n 1 2021n 1
+ 2021.2n 1 2021.4n 1 2021.6n 1 2021.8n 1 2022n 1 2022.2n 1 2022.4n 1 2022.6n 1 2022.8n 1 2023n 1
+ 2023.2n 1 2023.4n 1 2023.6n 1 2023.8n 1 2024n 1 2024.2n 1 2024.4n 1 2024.6n 1 2024.8n 1 2025n 1
+ 2025.2n 1 2025.4n 1 2025.6n 1 2025.8n 1 2026n 1 2026.2n 1 2026.4n 1 2026.6n 1 2026.8n 1 2027n 1
+ 2027.2n 1 2027.4n 1 2027.6n 1 2027.8n 1 2028n 1 2028.2n 1 2028.4n 1 2028.6n 1 2028.8n 1 2029n 1
+ 2029.2n 1 2029.4n 1 2029.6n 1 2029.8n 1 2030n 1 2031n 1 2032n 1 2033n 1 2034n 1 2035n 1 2036n 1
+ 2037n 1 2038n 1 2039n 1 2040n 1 2041n 1 2042n 1 2043n 1 2044n 1 2045n 1 2046n 1 2047n 1 2048n 1
+ 2049n 1 2050n 1 2051n 1 2052n 1 2053n 1 2054n 1 2055n 1 2056n 1 2057n 1 2058n 1 2059n 1 2060n 1) td=0
Vfenu fenu  0 PWL(0 1 1 1)
Ben   EN    0 V = v(VRECT)*v(enu)
Bfen  FEN   0 V = v(VRECT)*v(fenu)
* B: the ideal source Vb drives node bs, tied to B through Bbs, a conductance of 1000 S (1 mOhm) while
* v(bsc) = 1 and none while v(bsc) = 0 (part 4 opens it when its half-sine starts).
Vb    bs    0 0
Vbsc  bsc   0 1
Bbs   bs    B I = 1k*v(bs,B)*v(bsc)
* Delivery load (part 4): 2 pF from B to VSS and a current out of B, 70 uA * sin(pi*v(dlph)); v(dlph)
* is 0 outside part 4, where it ramps from 0 to 1 over one half period of 200 Hz (2.5 ms).
Cdl   B     0 2p
Vdlph dlph  0 0
Bdl   B     0 I = 70u*sin(pi*v(dlph))
* Ammeter: current out of the cell's pin B into node B (forward, delivering direction, positive).
Vam   bp    B 0
xdut bp EN FEN ON VRECT 0 adiode_n
* Mismatch run or corner run: signoff sets MC_MM_SWITCH = 1 in mismatch runs, 0 in corner runs (the
* kit's .lib sections do the same standalone); read at the operating point.
Vmm   mmsw  0 {MC_MM_SWITCH}

.control
set num_threads=1
set nerr = 0
* Gear integration, reltol 1e-4 and trtol 1 in every transient: the delivery rule's latches (seen,
* done) and their Schmitt buffers are bistable nodes that large time steps throw into the wrong state:
* with the trapezoidal rule seen rang to 1.5 V 38 us after EN rose (tt, iq part); with Gear at the
* default tolerances seen and done both jumped high within one 25 ns step 180 ns after B's step in
* the iq part (ff 125 C, 3.7 V), and in the delivery part gd rose twice (tt 3.7 V)
option method=gear reltol=1e-4 trtol=1

* Timing (header: trip points, delay steps, delivery). Index 0: corner's vdd (pass 0), 1: 1.7 V (pass 1).
* c_rate: coarse ramp, V/s; f_rate: fine ramp, V/s; s_w: wait from EN's edge (0.2 us in part 2) to the
* on step; s_h: on step to off step; s_e: off step to the end.
let c_rate0 = 0.4e3
let c_rate1 = 0.2e3
let f_rate = 100
let s_w0 = 20u
let s_w1 = 50u
* t_p: B's bias-alive pulse (2 us to -60 mV) starts t_p after t = 0 (EN rises at 2 us in parts 1a, 1b);
* the ramps start 10 us after the pulse. The cell ignores its comparator until rdy, 3.7 to 14.4 us after
* EN's edge at the corners' vdd and 28 to 35 us at 1.7 V (extracted adiode_n, tt, ss and ff at 3.7 V)
let t_p0 = 22u
let t_p1 = 52u
* t_hold: B held below the trip point for longer than the minimum on-time (extracted cell, 3.7 and
* 5.0 V: 224 to 505 us over the corners; longer at 1.7 V, where the bias current is lower)
let t_hold0 = 700u
let t_hold1 = 2500u
let s_h0 = 3u
let s_h1 = 6u
let s_e0 = 1.5u
let s_e1 = 3u

* VRECT as the circuit got it (signoff's vdd), and the kind of run
let m_vr = 1e99
let m_mm = 1e99
op
let m_vr = v(vrect)
let m_mm = v(mmsw)
if abs(m_vr) > 1e98 | abs(m_mm) > 1e98
  echo "cmp: error: operating point failed"
  quit 1
end
set vr = "$&m_vr"
set mmrun = 0
if m_mm > 0.5
  set mmrun = 1
  set passes = ( $vr )
  echo "cmp: mismatch run (MC_MM_SWITCH = 1): VRECT $vr V only (pass 0); no 1.7 V pass, no delay_n_low_ns"
else
  set passes = ( $vr 1.7 )
  echo "cmp: corner run: VRECT $vr V (pass 0), then 1.7 V (pass 1)"
end
destroy all

save v(b) v(xdut.gd) v(xdut.gf) v(on) vdd#branch vam#branch
set ton_n = "none"
set toff_n = "none"

set npass = 0
foreach vv $passes
  alter vdd dc = $vv
  alter vfenu dc = 1
  alter @vfenu[pwl] = [ 0 1 1 1 ]

  * ---- 1a. trip points, coarse: ramp of B at c_rate0 (corner's vdd) or c_rate1 (1.7 V), EN = 1
  if $npass = 0
    let rate = c_rate0
  else
    let rate = c_rate1
  end
  if $npass = 0
    let tp = t_p0
  else
    let tp = t_p1
  end
  let tpa = tp + 1n
  let tpb = tp + 2u
  let tpc = tpb + 1n
  * FEN = 1 through the pulse, 0 from 4 us after it: the ramps run under the delivery rule, which holds
  * the gate through the comparator's dither at its trip point (in flip mode, FEN = 1, the extracted
  * cell's gate toggled there: 83,911 time points in this ramp at tt 5.0 V, 25,757 in mismatch sample 9);
  * B waits at -60 mV for t_hold, longer than the minimum on-time, before it ramps back
  if $npass = 0
    let thold = t_hold0
  else
    let thold = t_hold1
  end
  let tfe = tpc + 4u
  let tfe1 = tfe + 10n
  alter @vfenu[pwl] = [ 0 1 $&tfe 1 $&tfe1 0 ]
  let tr0 = tp + 10u
  let tr1 = tr0 + 0.1/rate
  let tr1h = tr1 + thold
  let tr2 = tr1h + 0.1/rate
  alter vb dc = 0.04
  alter @vb[pwl] = [ 0 0.04 $&tp 0.04 $&tpa -0.06 $&tpb -0.06 $&tpc 0.04 $&tr0 0.04 $&tr1 -0.06 $&tr1h -0.06 $&tr2 0.04 ]
  tran 10n $&tr2 0 1u
  let h = $vv/2
  let m_ton = 1e99
  let m_toff = 1e99
  let m_gp = 1e99
  let m_g0 = 1e99
  let m_g1 = 1e99
  let m_g2 = 1e99
  meas tran m_gp find v(xdut.gd) at=$&tpb
  meas tran m_g0 find v(xdut.gd) at=$&tr0
  meas tran m_g1 find v(xdut.gd) at=$&tr1h
  let tr2m = tr2 - 1u
  meas tran m_g2 find v(xdut.gd) at=$&tr2m
  meas tran m_ton find v(b) when v(xdut.gd)=$&h rise=1 td=$&tr0
  meas tran m_toff find v(b) when v(xdut.gd)=$&h fall=1 td=$&tr1h
  set tripok = 1
  if abs(m_gp) > 1e98 | abs(m_g0) > 1e98 | abs(m_g1) > 1e98 | abs(m_g2) > 1e98
    set tripok = 0
    echo "cmp: error: VRECT $vv V: trip ramp: gd could not be read"
  else
    if m_gp < h
      set tripok = 0
      echo "cmp: error: VRECT $vv V: gd stays low through a 2 us pulse of B to -60 mV at t_p: bias not started or comparator not ready"
    end
  end
  if $tripok = 1
    if abs(m_ton) > 1e98 | abs(m_toff) > 1e98
      set tripok = 0
      echo "cmp: error: VRECT $vv V: trip ramp: gd did not cross VRECT/2 on the ramp"
    end
  end
  if $tripok = 1
    if m_g0 > h | m_g1 < h | m_g2 > h
      set tripok = 0
      echo "cmp: error: VRECT $vv V: trip ramp: gd not low before the ramp, high at its bottom and low at its end"
    end
  end
  if $tripok = 0
    let nerr = $nerr + 1
    set nerr = "$&nerr"
    destroy all
    set npass = 1
    continue
  end
  let x = m_ton*1e3
  set ton_mv = "$&x"
  let x = m_toff*1e3
  set toff_mv = "$&x"
  let x = rate*1e-3
  set crate = "$&x"
  destroy all
  echo "cmp: VRECT $vv V: coarse trip on $ton_mv mV, off $toff_mv mV ($crate mV/us)"

  alter @vfenu[pwl] = [ 0 1 1 1 ]
  * ---- 1b. trip points, fine (corner's vdd only): f_rate through windows from 4 mV before to 3 mV
  *      past the coarse trips (the coarse ramp lags, so the true trip lies in the window)
  if $npass = 0
    let tc_on = $ton_mv*1e-3
    let tc_off = $toff_mv*1e-3
    let rf = f_rate
    let bst = tc_off + 10m
    let a1 = tc_on + 4m
    let a2 = tc_on - 3m
    let a3 = tc_on - 10m
    let a4 = tc_off - 4m
    let a5 = tc_off + 3m
    let tp = t_p0
    let tpa = tp + 1n
    let tpb = tp + 2u
    let tpc = tpb + 1n
    let f0 = tp + 10u
    let f1 = f0 + abs(bst - a1)/1e3
    let f2 = f1 + (a1 - a2)/rf
    let f3 = f2 + 700u
    let f4 = f3 + abs(a2 - a3)/1e3
    let f5 = f4 + 10u
    let f6 = f5 + abs(a4 - a3)/1e3
    let f7 = f6 + (a5 - a4)/rf
    let f8 = f7 + 10u
    let tfe = tpc + 4u
    let tfe1 = tfe + 10n
    alter @vfenu[pwl] = [ 0 1 $&tfe 1 $&tfe1 0 ]
    alter vb dc = $&bst
    alter @vb[pwl] = [ 0 $&bst $&tp $&bst $&tpa -0.06 $&tpb -0.06 $&tpc $&bst $&f0 $&bst $&f1 $&a1 $&f2 $&a2 $&f3 $&a2 $&f4 $&a3 $&f5 $&a3 $&f6 $&a4 $&f7 $&a5 $&f8 $&a5 ]
    tran 10n $&f8 0 0.2u
    let h = $vv/2
    let m_fon = 1e99
    let m_foff = 1e99
    let m_fgp = 1e99
    let m_fg1 = 1e99
    let m_fg3 = 1e99
    let m_fg6 = 1e99
    let m_fg8 = 1e99
    let f8m = f8 - 1u
    meas tran m_fgp find v(xdut.gd) at=$&tpb
    meas tran m_fg1 find v(xdut.gd) at=$&f1
    meas tran m_fg3 find v(xdut.gd) at=$&f3
    meas tran m_fg6 find v(xdut.gd) at=$&f6
    meas tran m_fg8 find v(xdut.gd) at=$&f8m
    meas tran m_fon find v(b) when v(xdut.gd)=$&h rise=1 td=$&f1
    meas tran m_foff find v(b) when v(xdut.gd)=$&h fall=1 td=$&f6
    set fineok = 1
    if abs(m_fgp) > 1e98 | abs(m_fg1) > 1e98 | abs(m_fg3) > 1e98 | abs(m_fg6) > 1e98 | abs(m_fg8) > 1e98
      set fineok = 0
      echo "cmp: error: VRECT $vv V: fine ramp: gd could not be read"
    else
      if m_fgp < h
        set fineok = 0
        echo "cmp: error: VRECT $vv V: fine ramp: gd stays low through the -60 mV pulse: bias not started"
      end
    end
    if $fineok = 1
      if m_fg1 > h | m_fg3 < h | m_fg6 < h | m_fg8 > h
        set fineok = 0
        echo "cmp: error: VRECT $vv V: fine ramp: a trip point lies outside its window (coarse ramp lag too large?)"
      end
    end
    if $fineok = 1
      if abs(m_fon) > 1e98 | abs(m_foff) > 1e98
        set fineok = 0
        echo "cmp: error: VRECT $vv V: fine ramp: gd did not cross VRECT/2 in a window"
      end
    end
    if $fineok = 0
      let nerr = $nerr + 1
      set nerr = "$&nerr"
      destroy all
      set npass = 1
      continue
    end
    let x = m_fon*1e3
    set ton_mv = "$&x"
    let x = m_foff*1e3
    set toff_mv = "$&x"
    destroy all
    echo "trip_on_n_mv = $ton_mv"
    echo "trip_off_n_mv = $toff_mv"
    echo "offset_n_mv = $toff_mv"
    set ton_n = "$ton_mv"
    set toff_n = "$toff_mv"
  end

  * part 2: FEN = 1 again (the ramps left it low after their pulses)
  alter @vfenu[pwl] = [ 0 1 1 1 ]

  * ---- 2. delay: 50 mV overdrive steps past the trip points just found, FEN = 1
  let ton = $ton_mv*1e-3
  let toff = $toff_mv*1e-3
  let bon = ton - 0.05
  let boff = toff + 0.05
  * EN rises at 0.2 us in this transient (Venu's td = -1.8 us), so ts1 = 0.2 us + wait
  if $npass = 0
    let ts1 = 0.2u + s_w0
    let shold = s_h0
    let send = s_e0
  else
    let ts1 = 0.2u + s_w1
    let shold = s_h1
    let send = s_e1
  end
  let ts1e = ts1 + 1n
  let ts2 = ts1 + shold
  let ts2e = ts2 + 1n
  let ts3 = ts2 + send
  alter vb dc = $&boff
  alter @vb[pwl] = [ 0 $&boff $&ts1 $&boff $&ts1e $&bon $&ts2 $&bon $&ts2e $&boff $&ts3 $&boff ]
  alter @venu[td] = -1.8u
  * max step 2 ns at the corner's vdd (delays of 300 to 700 ns); 10 ns at 1.7 V (delays of 1 to 2 us,
  * after a 50 us wait for rdy: 25,000 points at 2 ns)
  if $npass = 0
    tran 1n $&ts3 0 2n
  else
    tran 1n $&ts3 0 10n
  end
  alter @venu[td] = 0
  let h = $vv/2
  let tw1 = ts1 - 0.5u
  let tw2 = ts2 - 0.5u
  let m_tb1 = 1e99
  let m_tb2 = 1e99
  let m_tgd1 = 1e99
  let m_tgd2 = 1e99
  let m_tgf1 = 1e99
  let m_tgf2 = 1e99
  let m_sd0 = 1e99
  let m_sd1 = 1e99
  let m_sd2 = 1e99
  let m_sf0 = 1e99
  let m_sf1 = 1e99
  let m_sf2 = 1e99
  meas tran m_sd0 find v(xdut.gd) at=$&ts1
  meas tran m_sd1 find v(xdut.gd) at=$&ts2
  let ts3m = ts3 - 0.2u
  meas tran m_sd2 find v(xdut.gd) at=$&ts3m
  meas tran m_sf0 find v(xdut.gf) at=$&ts1
  meas tran m_sf1 find v(xdut.gf) at=$&ts2
  meas tran m_sf2 find v(xdut.gf) at=$&ts3m
  meas tran m_tb1 when v(b)=$&ton fall=1 td=$&tw1
  meas tran m_tgd1 when v(xdut.gd)=$&h rise=1 td=$&tw1
  meas tran m_tgf1 when v(xdut.gf)=$&h rise=1 td=$&tw1
  meas tran m_tb2 when v(b)=$&toff rise=1 td=$&tw2
  meas tran m_tgd2 when v(xdut.gd)=$&h fall=1 td=$&tw2
  meas tran m_tgf2 when v(xdut.gf)=$&h fall=1 td=$&tw2
  set dok = 1
  if abs(m_tb1) > 1e98 | abs(m_tb2) > 1e98 | abs(m_tgd1) > 1e98 | abs(m_tgd2) > 1e98 | abs(m_tgf1) > 1e98 | abs(m_tgf2) > 1e98
    set dok = 0
    echo "cmp: error: VRECT $vv V: delay steps: a crossing was not found (a gate never switched)"
  end
  if abs(m_sd0) > 1e98 | abs(m_sd1) > 1e98 | abs(m_sd2) > 1e98 | abs(m_sf0) > 1e98 | abs(m_sf1) > 1e98 | abs(m_sf2) > 1e98
    set dok = 0
    echo "cmp: error: VRECT $vv V: delay steps: a gate state could not be read"
  end
  if $dok = 1
    if m_sd0 > h | m_sf0 > h | m_sd1 < h | m_sf1 < h | m_sd2 > h | m_sf2 > h
      set dok = 0
      echo "cmp: error: VRECT $vv V: delay steps: gd, gf not low before the on step, high before the off step, low at the end"
    end
  end
  if $dok = 1
    let don_gd = (m_tgd1 - m_tb1)*1e9
    let don_gf = (m_tgf1 - m_tb1)*1e9
    let doff_gd = (m_tgd2 - m_tb2)*1e9
    let doff_gf = (m_tgf2 - m_tb2)*1e9
    if don_gd <= 0 | don_gf <= 0 | doff_gd <= 0 | doff_gf <= 0
      set dok = 0
      echo "cmp: error: VRECT $vv V: delay steps: a gate switched before B crossed its trip point"
    end
  end
  if $dok = 0
    let nerr = $nerr + 1
    set nerr = "$&nerr"
    destroy all
    set npass = 1
    continue
  end
  let d_on = max(don_gd, don_gf)
  let d_off = max(doff_gd, doff_gf)
  let d_all = max(d_on, d_off)
  echo "cmp: VRECT $vv V: delay on gd $&don_gd gf $&don_gf ns, off gd $&doff_gd gf $&doff_gf ns"
  if $npass = 0
    echo "delay_n_on_ns = $&d_on"
    echo "delay_n_off_ns = $&d_off"
    echo "delay_n_ns = $&d_all"
  else
    echo "delay_n_low_ns = $&d_all"
  end
  set b_on = "$&bon"
  destroy all

  * ---- 3. iq: B = 0 V, FEN = 0; EN = 0 (operating point), then EN = 1; at the corner's vdd, corner runs only
  if $npass = 0 & $mmrun = 0
    alter vfenu dc = 0
    alter @vfenu[pwl] = [ 0 0 1 0 ]
    let tq = 65u
    let tqe = tq + 1n
    let tend = tq + 20u
    alter vb dc = 0
    alter @vb[pwl] = [ 0 0 $&tq 0 $&tqe $b_on $&tend $b_on ]
    tran 10n $&tend 0 0.5u
    let h = $vv/2
    let m_iidle = 1e99
    let m_ien1 = 1e99
    let m_ien2 = 1e99
    let m_on = 1e99
    meas tran m_iidle avg vdd#branch from=0.2u to=1.8u
    meas tran m_ien1 avg vdd#branch from=42u to=52u
    meas tran m_ien2 avg vdd#branch from=52u to=62u
    let tendm = tend - 1u
    meas tran m_on find v(on) at=$&tendm
    set iqok = 1
    if abs(m_iidle) > 1e98 | abs(m_ien1) > 1e98 | abs(m_ien2) > 1e98 | abs(m_on) > 1e98
      set iqok = 0
      echo "cmp: error: VRECT $vv V: iq: a measure failed"
    else
      if abs(m_ien1 - m_ien2) > 0.01*abs(m_ien2) + 1n
        set iqok = 0
        echo "cmp: error: VRECT $vv V: iq: not settled (40-50 us and 50-60 us means differ)"
      end
      if m_on < h
        set iqok = 0
        echo "cmp: error: VRECT $vv V: iq: ON stays low with B at trip_on - 50 mV: comparator not biased, iq void"
      end
    end
    if $iqok = 0
      let nerr = $nerr + 1
      set nerr = "$&nerr"
    else
      let iqi = -m_iidle*1e6
      let iqe = -(m_ien1 + m_ien2)/2*1e6
      echo "iq_n_idle_ua = $&iqi"
      echo "iq_n_en_ua = $&iqe"
    end
    destroy all
  end
  set npass = 1
end

* ---- 4. delivery: corner's vdd, EN = 1, FEN = 0; B held at 0 V until 22 us, then free (Bbs open) with
*      70 uA * sin(2 pi 200 Hz (t - 22 us)) out of it until 2.522 ms (one half period); Gear, max step 1 us
alter vdd dc = $vr
alter vfenu dc = 0
alter @vfenu[pwl] = [ 0 0 1 0 ]
alter vb dc = 0
alter @vb[pwl] = [ 0 0 1 0 ]
let tds = 22u
let tdso = tds + 1n
let tde = tds + 2.5m
alter @vbsc[pwl] = [ 0 1 $&tds 1 $&tdso 0 ]
alter @vdlph[pwl] = [ 0 0 $&tds 0 $&tde 1 ]
tran 10n $&tde 0 1u
let h = $vr/2
let hh = 0.95*$vr
let m_dg0 = 1e99
let m_r1 = 1e99
let m_rn = 1e99
let m_rl = 1e99
let m_fn = 1e99
let m_fl = 1e99
let m_bmin0 = 1e99
let m_bmin = 1e99
let m_ix = 1e99
meas tran m_dg0 find v(xdut.gd) at=$&tds
let n1 = length(time) - 1
let n2 = length(time) - 2
let m_dg1 = v(xdut.gd)[n1]
let dg = (v(xdut.gd) gt h) * (time ge tds)
let nrv = dg[1,n1] * (1 - dg[0,n2])
let nfv = dg[0,n2] * (1 - dg[1,n1])
let nr = floor(mean(nrv)*length(nrv) + 0.5)
let nf = floor(mean(nfv)*length(nfv) + 0.5)
set dlok = 1
if abs(m_dg0) > 1e98
  set dlok = 0
  echo "cmp: error: delivery: gd could not be read"
else
  if m_dg0 > h
    set dlok = 0
    echo "cmp: error: delivery: gd high before the half-sine started (B = 0 V)"
  end
end
if $dlok = 1
  if nr < 1
    set dlok = 0
    echo "cmp: error: delivery: gd never rose through VRECT/2 during the half-sine (diode never turned on)"
  end
end
if $dlok = 1
  if m_dg1 > h | nf < nr
    set dlok = 0
    echo "cmp: error: delivery: gd still high at the half-sine's end (diode never released)"
  end
end
if $dlok = 1
  meas tran m_r1 when v(xdut.gd)=$&h rise=1 td=$&tds
  meas tran m_rn when v(xdut.gd)=$&h rise=$&nr td=$&tds
  meas tran m_rl when v(xdut.gd)=$&h rise=last td=$&tds
  meas tran m_fn when v(xdut.gd)=$&h fall=$&nr td=$&tds
  meas tran m_fl when v(xdut.gd)=$&h fall=last td=$&tds
  if abs(m_r1) > 1e98 | abs(m_rn) > 1e98 | abs(m_rl) > 1e98 | abs(m_fn) > 1e98 | abs(m_fl) > 1e98
    set dlok = 0
    echo "cmp: error: delivery: edge count undecided (meas found no rise or fall number $&nr or no last one)"
  else
    if m_rn <> m_rl | m_fn <> m_fl | nf <> nr | m_fl < m_rl
      set dlok = 0
      echo "cmp: error: delivery: edge count undecided (rise $&nr at $&m_rn s, last rise at $&m_rl s; $&nf falls)"
    end
  end
end
if $dlok = 1
  meas tran m_bmin0 min v(b) from=$&tds to=$&m_r1
  meas tran m_bmin min v(b) from=$&tds to=$&tde
  meas tran m_ix find vam#branch at=$&m_fl
  let sel = (time ge m_rl) * (time lt m_fl) * (v(xdut.gd) gt hh)
  let tk = vecmax(sel*time)
  if tk < m_rl | abs(m_bmin0) > 1e98 | abs(m_bmin) > 1e98 | abs(m_ix) > 1e98
    set dlok = 0
    echo "cmp: error: delivery: B or the pass current could not be read (no time point with gd above 0.95 VRECT before the release?)"
  end
end
if $dlok = 0
  let nerr = $nerr + 1
  set nerr = "$&nerr"
else
  let oh = time eq tk
  let irel = mean(oh*vam#branch)*length(oh)*1e6
  let x = m_bmin0*1e3
  echo "dlv_edges_n = $&nr"
  echo "i_rel_n_ua = $&irel"
  echo "v_b_min_n_mv = $&x"
  let x = m_bmin*1e3
  let ton_us = (m_r1 - tds)*1e6
  let trel_us = (m_fl - tds)*1e6
  let tk_ns = (m_fl - tk)*1e9
  let ix = m_ix*1e6
  let isrc = 70*sin(pi*(m_fl - tds)/2.5m)
  echo "cmp: delivery: VRECT $vr V, half-sine 70 uA 200 Hz out of B from 22 us, 2 pF, EN = 1, FEN = 0"
  echo "cmp: delivery: turn-on $&ton_us us, release $&trel_us us after the half-sine's start; lowest B over the half-sine $&x mV"
  echo "cmp: delivery: release current read $&tk_ns ns before gd fell through VRECT/2 (last point with gd above 0.95 VRECT); at the crossing itself $&ix uA (gate edge coupling included); source $&isrc uA then"
  echo "cmp: delivery: trip points that set them (part 1b): on $ton_n mV, off $toff_n mV"
end
destroy all

if $nerr > 0
  echo "cmp: error: $nerr part(s) failed; their figures and those that depend on them are not printed"
  quit 1
end
quit 0
.endc
.end
