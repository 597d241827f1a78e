* cmp.sp -- timflip bench cmp: adiode_n (COM_N, ground-referred active diode): trip points, offset, delay, iq
*
* Run standalone (tt, 27 C, VRECT 3.7 V; models and cell from the two includes below). ngspice must run
* in the kit's compatibility mode (hsa), as signoff runs it, so the run folder holds the kit's spinit:
*   mkdir -p build/bench_cmp && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/bench_cmp/.spiceinit
*   cd build/bench_cmp && ngspice -b ../../benches/cmp.sp
* Under signoff (bench "cmp" of signoff/rectifier.toml), which drops the two includes and sets models,
* temperature, cells and vdd per corner:
*   signoff sim signoff/rectifier.toml cmp --corner tt --schematic --samples 0 -j 2
*
* DUT: xdut B EN FEN ON VRECT 0 adiode_n, fed from {vdd}. Ideal sources on B, EN, FEN; logic high = VRECT.
* The comparator's bias starts on EN's rising edge: every transient starts with EN = 0 (operating point)
* and raises EN at 2 us (10 ns edge). Bias settling, studied on adiode_n's first drawing (commit 954bfd5):
* iq settled within 5 us of the edge (tt); delays with the first B step 5, 10 or 20 us after the edge
* agreed within 0.03 ns (ss_cold, ss_hot, ff_hot; 3.7 and 1.7 V). Not repeated on later drawings; on
* them the iq settle check of every run passes. The ramp starts 20 us after the edge, the steps 10 us after it, the iq means 20 us after it.
* Bias alive: before the ramp, B pulses to -60 mV for 2 us (10 us after the edge) and gd must follow;
* the iq run ends with B at trip_on - 50 mV and ON must be high. Else the run fails (see below).
*
* Figures (name = number), at the corner's vdd (VRECT, 3.7 or 5.0 V) unless said:
*   trip_on_n_mv    B falling (fine ramp, EN = FEN = 1): B where gd rises through VRECT/2, mV
*   trip_off_n_mv   B rising (fine ramp): B where gd falls through VRECT/2, mV
*   offset_n_mv     = trip_off_n_mv: release point against 0 V (negative: releases before the current reverses)
*   delay_n_on_ns   turn-on edge: B held at trip_off + 50 mV steps (1 ns) to trip_on - 50 mV; from B crossing
*                   trip_on to the gate crossing VRECT/2, the worse of gd and gf (FEN = 1), ns
*   delay_n_off_ns  turn-off edge: B held at trip_on - 50 mV steps to trip_off + 50 mV; from B crossing
*                   trip_off to the gate crossing VRECT/2, the worse of gd and gf, ns
*   delay_n_ns      the worst of the four
*   iq_n_idle_ua    current drawn from VRECT, B = 0 V, FEN = 0, EN = 0 (operating point), uA
*   iq_n_en_ua      the same with EN = 1, mean over 20 to 40 us after EN's edge, uA
*   delay_n_low_ns  delay_n_ns again at VRECT = 1.7 V (trip points found again at 1.7 V, coarse ramp), ns
* Lines 'm_... = ' are ngspice's meas results (intermediate, seconds or volts); 'cmp: ' lines are notes
* (VRECT used, coarse trip points, per-gate delays).
* No figure is named delay_ns or offset_mv: row 'delay' reads cmp.delay_ns and waits for both diodes.
*
* Trip points in two ramps (max step 0.5 us):
* 1. coarse, both supplies: B from +40 mV down to -60 mV and back at 0.2 mV/us. It lags (0.6 to 1 mV
*    at tt 3.7 V); at 1.7 V its result only places the 50 mV steps (1 mV moves B's crossing by 10 ps).
* 2. fine, corner's vdd: 0.0125 mV/us (0.006 mV of B a step) through a window from 4 mV before to 1 mV
*    past each coarse trip, entered at 1 mV/us from the side that sets the right state; gd must be in
*    the right state at both ends of each window, else the run fails.
* Ramp-rate study on the second drawing (commit f763acd; ss_cold and ss_hot, 3.7 and 5.0 V, 0.1 to
* 0.0125 mV/us; its run folders were not kept): each halving of the rate moves a trip point by 0.63 to 0.68 of the
* previous move; extrapolated to zero rate the lag at 0.0125 mV/us is at most 0.22 mV (ss_cold 3.7 V
* turn-on, ss_hot 3.7 V turn-off), under 0.5 mV. At 0.05 mV/us it would be 0.48 to 0.54 mV.
* Delay steps: max step 2 ns. Study on the first drawing (commit 954bfd5, tt; run folders not kept):
* worst gate, off edge 3.7 V 230.6 / 235.3 / 236.4 / 236.9 ns and on edge 1.7 V 105.2 / 119.1 / 118.6 /
* 118.6 ns at max step 20 / 5 / 2 / 0.5 ns: 2 ns within 0.5 % of converged, 20 ns 11 % short.
* Not repeated on later drawings, whose gate edges are slower.
*
* A check that can't run fails: every meas starts from a sentinel (1e99); a failed meas, a gate in the
* wrong state before or after an edge or a window, a negative delay, an iq that has not settled (the
* 20-30 us and 30-40 us means differ by more than 1 % + 1 nA), a gd that does not follow the -60 mV
* pulse or an ON that stays low at the end of the iq run (bias not started), or a comparator that never
* switches prints 'cmp: error: ...', leaves the figures of that part and those that depend on it
* unprinted and ends ngspice with exit code 1.
* Cost: one operating point and six transients (coarse ramp, fine ramp, steps, iq at vdd; coarse ramp,
* steps at 1.7 V); 26 to 33 CPU-s a run on the extracted netlist of commit b542912 (docs/budget.md).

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
+ 2049n 1 2050n 1 2051n 1 2052n 1 2053n 1 2054n 1 2055n 1 2056n 1 2057n 1 2058n 1 2059n 1 2060n 1)
Vfenu fenu  0 1
Ben   EN    0 V = v(VRECT)*v(enu)
Bfen  FEN   0 V = v(VRECT)*v(fenu)
Vb    B     0 0
xdut B EN FEN ON VRECT 0 adiode_n

.control
set num_threads=1
set nerr = 0

* VRECT as the circuit got it (signoff's vdd)
let m_vr = 1e99
op
let m_vr = v(vrect)
if abs(m_vr) > 1e98
  echo "cmp: error: operating point failed"
  quit 1
end
set vr = "$&m_vr"
destroy all
echo "cmp: VRECT $vr V (pass 0), then 1.7 V (pass 1)"

save v(b) v(xdut.gd) v(xdut.gf) v(on) vdd#branch

set npass = 0
foreach vv $vr 1.7
  alter vdd dc = $vv
  alter vfenu dc = 1

  * ---- 1a. trip points, coarse: ramp of B at 0.2 mV/us, EN = FEN = 1
  let rate = 0.2e3
  let tr0 = 22u
  let tr1 = tr0 + 0.1/rate
  let tr2 = tr1 + 0.1/rate
  alter vb dc = 0.04
  alter @vb[pwl] = [ 0 0.04 12u 0.04 12.001u -0.06 14u -0.06 14.001u 0.04 $&tr0 0.04 $&tr1 -0.06 $&tr2 0.04 ]
  tran 10n $&tr2 0 0.5u
  let h = $vv/2
  let m_ton = 1e99
  let m_toff = 1e99
  let m_gp = 1e99
  let m_g0 = 1e99
  let m_g1 = 1e99
  let m_g2 = 1e99
  meas tran m_gp find v(xdut.gd) at=14u
  meas tran m_g0 find v(xdut.gd) at=$&tr0
  meas tran m_g1 find v(xdut.gd) at=$&tr1
  let tr2m = tr2 - 1u
  meas tran m_g2 find v(xdut.gd) at=$&tr2m
  meas tran m_ton find v(b) when v(xdut.gd)=$&h rise=1 td=$&tr0
  meas tran m_toff find v(b) when v(xdut.gd)=$&h fall=1 td=$&tr1
  set tripok = 1
  if abs(m_gp) > 1e98 | abs(m_g0) > 1e98 | abs(m_g1) > 1e98 | abs(m_g2) > 1e98
    set tripok = 0
    echo "cmp: error: VRECT $vv V: trip ramp: gd could not be read"
  else
    if m_gp < h
      set tripok = 0
      echo "cmp: error: VRECT $vv V: gd stays low through a 2 us pulse of B to -60 mV 10 us after EN rose: bias not started"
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
  destroy all
  echo "cmp: VRECT $vv V: coarse trip on $ton_mv mV, off $toff_mv mV (0.2 mV/us)"

  * ---- 1b. trip points, fine (corner's vdd only): 0.0125 mV/us through windows from 4 mV before to
  *      1 mV past the coarse trips (the coarse ramp lags, so the true trip lies in the window)
  if $npass = 0
    let tc_on = $ton_mv*1e-3
    let tc_off = $toff_mv*1e-3
    let rf = 12.5
    let bst = tc_off + 10m
    let a1 = tc_on + 4m
    let a2 = tc_on - 1m
    let a3 = tc_on - 10m
    let a4 = tc_off - 4m
    let a5 = tc_off + 1m
    let f0 = 22u
    let f1 = f0 + abs(bst - a1)/1e3
    let f2 = f1 + (a1 - a2)/rf
    let f3 = f2 + 10u
    let f4 = f3 + abs(a2 - a3)/1e3
    let f5 = f4 + 10u
    let f6 = f5 + abs(a4 - a3)/1e3
    let f7 = f6 + (a5 - a4)/rf
    let f8 = f7 + 10u
    alter vb dc = $&bst
    alter @vb[pwl] = [ 0 $&bst 12u $&bst 12.001u -0.06 14u -0.06 14.001u $&bst $&f0 $&bst $&f1 $&a1 $&f2 $&a2 $&f3 $&a2 $&f4 $&a3 $&f5 $&a3 $&f6 $&a4 $&f7 $&a5 $&f8 $&a5 ]
    tran 10n $&f8 0 0.5u
    let h = $vv/2
    let m_fon = 1e99
    let m_foff = 1e99
    let m_fgp = 1e99
    let m_fg1 = 1e99
    let m_fg3 = 1e99
    let m_fg6 = 1e99
    let m_fg8 = 1e99
    let f8m = f8 - 1u
    meas tran m_fgp find v(xdut.gd) at=14u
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
        echo "cmp: error: VRECT $vv V: fine ramp: a trip point lies outside its window (coarse ramp lag over 3 mV?)"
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
  end

  * ---- 2. delay: 50 mV overdrive steps past the trip points just found, FEN = 1
  let ton = $ton_mv*1e-3
  let toff = $toff_mv*1e-3
  let bon = ton - 0.05
  let boff = toff + 0.05
  let ts1 = 12u
  let ts1e = ts1 + 1n
  let ts2 = ts1 + 4u
  let ts2e = ts2 + 1n
  let ts3 = ts2 + 4u
  alter vb dc = $&boff
  alter @vb[pwl] = [ 0 $&boff $&ts1 $&boff $&ts1e $&bon $&ts2 $&bon $&ts2e $&boff $&ts3 $&boff ]
  tran 1n $&ts3 0 2n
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
  let ts3m = ts3 - 1u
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

  * ---- 3. iq: B = 0 V, FEN = 0; EN = 0 (operating point), then EN = 1; at the corner's vdd only
  if $npass = 0
    alter vfenu dc = 0
    let tq = 45u
    let tqe = tq + 1n
    let tend = tq + 20u
    alter vb dc = 0
    alter @vb[pwl] = [ 0 0 $&tq 0 $&tqe $b_on $&tend $b_on ]
    tran 10n $&tend 0 0.1u
    let h = $vv/2
    let m_iidle = 1e99
    let m_ien1 = 1e99
    let m_ien2 = 1e99
    let m_on = 1e99
    meas tran m_iidle avg vdd#branch from=0.2u to=1.8u
    meas tran m_ien1 avg vdd#branch from=22u to=32u
    meas tran m_ien2 avg vdd#branch from=32u to=42u
    let tendm = tend - 1u
    meas tran m_on find v(on) at=$&tendm
    set iqok = 1
    if abs(m_iidle) > 1e98 | abs(m_ien1) > 1e98 | abs(m_ien2) > 1e98 | abs(m_on) > 1e98
      set iqok = 0
      echo "cmp: error: VRECT $vv V: iq: a measure failed"
    else
      if abs(m_ien1 - m_ien2) > 0.01*abs(m_ien2) + 1n
        set iqok = 0
        echo "cmp: error: VRECT $vv V: iq: not settled (20-30 us and 30-40 us means differ)"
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

if $nerr > 0
  echo "cmp: error: $nerr part(s) failed; their figures and those that depend on them are not printed"
  quit 1
end
quit 0
.endc
.end
