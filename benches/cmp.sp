* cmp bench: adiode_n with flip_ctrl
*
* The bench measures the ground-referred active diode adiode_n (comparator COM_N, gates, pass device)
* together with flip_ctrl, which holds its delivery gate through one delivery. It prints trip points,
* delays, quiescent current, one delivery and the response to a step on VRECT as "name = number".
* Lines that begin with "cmp:" are notes, and "cmp: error:" marks a part that could not be measured.
* Such a part prints no figure, nor does any part that depends on it, and ngspice exits with code 1.
*
* To run it standalone at tt 27 C and VRECT 3.7 V, from the project's root:
*   mkdir -p build/cmp_work/tt && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/cmp_work/tt/.spiceinit
*   cd build/cmp_work/tt && ngspice -b ../../../benches/cmp.sp
* signoff replaces the .lib and .include lines and sets vdd, the corner and MC_MM_SWITCH.
* A corner run (MC_MM_SWITCH = 0) also measures iq and repeats the delay at VRECT 1.7 V.
*
* | figure          | unit | meaning                                                                |
* |-----------------|------|------------------------------------------------------------------------|
* | trip_on_n_mv    | mV   | B falling, where ON rises (fine ramp, gates held off)                  |
* | trip_off_n_mv   | mV   | B rising, where ON falls                                               |
* | offset_n_mv     | mV   | release point against 0 V, equal to trip_off_n_mv                      |
* | delay_n_on_ns   | ns   | 50 mV step past trip_on to gd or gf at VRECT/2, the slower gate        |
* | delay_n_off_ns  | ns   | 50 mV step past trip_off to gd or gf at VRECT/2, the slower gate       |
* | delay_n_ns      | ns   | the worse of the two edges                                             |
* | delay_n_low_ns  | ns   | delay_n_ns at VRECT 1.7 V (corner runs)                                |
* | iq_n_idle_ua    | uA   | adiode_n's current from VRECT with EN low (corner runs)                |
* | iq_n_en_ua      | uA   | the same with EN high and the bias settled (corner runs)               |
* | dlv_edges_n     |      | rising edges of gd in one delivery                                     |
* | i_rel_n_ua      | uA   | pass current at the release, forward positive                          |
* | v_b_min_n_mv    | mV   | lowest B in a delivery before the turn-on                              |
* | tdlv_n_us       | us   | from the turn-on (gd rising through VRECT/2) to the release (last fall)|
* | vstep_on_n      |      | rising edges of ON while VRECT steps by 100 mV with B held 5 mV off    |
*
* Cost with one thread and the tolerances below, on the extracted cells with signoff's header: 40 to
* 44 CPU-s a corner run and 27 a mismatch run (sign-off run C, doc/budget.md). Standalone, the kit's
* .lib line adds about 7 CPU-s.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/adiode_n.spice
.include ../build/netlist/flip_ctrl.spice

.param vdd=3.7

* supply, with a series source for the VRECT step
Vdd   vsup  0 {vdd}
Vst   VRECT vsup PWL(0 0 1 0)

* logic drivers at VRECT, each scaled by a unit waveform
Venu  enu   0 PWL(0 1 1 1)
Vfenu fenu  0 PWL(0 0 1 0)
Vfonu fonu  0 PWL(0 0 1 0)
Varmu armu  0 PWL(0 0 1 0)
Ben   EN    0 V = v(VRECT)*v(enu)
Bfen  FEN   0 V = v(VRECT)*v(fenu)
Bfon  FON   0 V = v(VRECT)*v(fonu)
Barm  ARM   0 V = v(VRECT)*v(armu)

* B from Vb through 1 mOhm while v(bsc) = 1, released while v(bsc) = 0
Vb    bs    0 PWL(0 0 1 0)
Vbsc  bsc   0 PWL(0 1 1 1)
Bbs   bs    B I = 1k*v(bs,B)*v(bsc)

* delivery load: Cdl is 2 pF, raised to 25 nF + 2 pF in the delivery part
Cdl   B     0 2p
Vdlph dlph  0 PWL(0 0 1 0)
Bdl   B     0 I = 70u*sin(pi*v(dlph))

* ammeters: pass current out of pin B, and adiode_n's own supply current
Vam   bp    B 0
Vaq   VRECT vdn 0

xdut  bp EN FEN FON HON HOFF ON vdn 0 adiode_n
xfc   ON ARM HON HOFF 0 0 hon_p hoff_p VRECT 0 flip_ctrl

* kind of run, read at the operating point
Vmm   mmsw  0 {MC_MM_SWITCH}

.control
set num_threads=1
set nerr = 0

* Set the tolerances of every analysis here. A convergence run changes this line and nothing else.
* chgtol is 1e-15 C, not ngspice's 1e-14, because at the delivery's 1 us maximum step the error
* estimate otherwise passes a step in which flip_ctrl's latch done flips together with seen at the
* turn-on (7 of 30 mismatch samples at tt 3.7 V); the latch nodes hold only tens of fC.
option method=gear reltol=1e-4 trtol=1 chgtol=1e-15

* ramp rates in V/s, coarse at the corner's vdd and at 1.7 V, and fine
let c_rate0 = 0.4e3
let c_rate1 = 0.2e3
let f_rate = 100

* delay steps: hold after the on step and after the off step, maximum time step
* The step's corners are breakpoints, so the simulator resolves the edges at any maximum step.
* The on step is held longer than flip_ctrl's longest minimum on-time (10 us at the corners' vdd, 30 us
* at 1.7 V), so that gd's off edge follows the comparator and not HON.
let s_h0 = 14u
let s_h1 = 40u
let s_e0 = 1.5u
let s_e1 = 3u
let s_max0 = 20n
let s_max1 = 100n

* kind of run and VRECT as the circuit got it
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
  echo "cmp: mismatch run: VRECT $vr V only, no iq and no delay at 1.7 V"
else
  set passes = ( $vr 1.7 )
  echo "cmp: corner run: VRECT $vr V, then the delay at 1.7 V"
end
destroy all

save v(b) v(on) v(vrect) v(hon) v(hoff) v(xdut.gd) v(xdut.gf) v(xdut.cg) vam#branch vaq#branch vdd#branch
set ton_n = "none"
set toff_n = "none"
set i_op = "none"

set npass = 0
foreach vv $passes
  alter vdd dc = $vv
  let h = $vv/2

  * ---- 1a. trip points, coarse ramp: EN high from the operating point, ARM and FEN low
  alter @venu[pwl] = [ 0 1 1 1 ]
  alter @vfenu[pwl] = [ 0 0 1 0 ]
  alter @varmu[pwl] = [ 0 0 1 0 ]
  if $npass = 0
    let rate = c_rate0
  else
    let rate = c_rate1
  end
  let tr0 = 4u
  let tr1 = tr0 + 0.1/rate
  let tr2 = tr1 + 5u
  let tr3 = tr2 + 0.1/rate
  let tr4 = tr3 + 5u
  alter @vb[pwl] = [ 0 0.04 $&tr0 0.04 $&tr1 -0.06 $&tr2 -0.06 $&tr3 0.04 $&tr4 0.04 ]
  tran 10n $&tr4 0 2u
  let m_i0 = vaq#branch[0]
  let m_iw = 1e99
  let m_o0 = 1e99
  let m_o1 = 1e99
  let m_o2 = 1e99
  let m_ton = 1e99
  let m_toff = 1e99
  let m_gd = 1e99
  let m_gf = 1e99
  let tqa = tr0/2
  meas tran m_iw avg vaq#branch from=$&tqa to=$&tr0
  meas tran m_o0 find v(on) at=$&tr0
  meas tran m_o1 find v(on) at=$&tr2
  let tr4m = tr4 - 1u
  meas tran m_o2 find v(on) at=$&tr4m
  meas tran m_gd max v(xdut.gd) from=0 to=$&tr4
  meas tran m_gf max v(xdut.gf) from=0 to=$&tr4
  meas tran m_ton find v(b) when v(on)=$&h rise=1 td=$&tr0
  meas tran m_toff find v(b) when v(on)=$&h fall=1 td=$&tr2
  set ok = 1
  if abs(m_iw) > 1e98 | abs(m_o0) > 1e98 | abs(m_o1) > 1e98 | abs(m_o2) > 1e98 | abs(m_gd) > 1e98 | abs(m_gf) > 1e98
    set ok = 0
    echo "cmp: error: VRECT $vv V: coarse ramp: ON, the gates or the supply current could not be read"
  end
  if $ok = 1
    if abs(m_iw - m_i0) > 0.02*abs(m_i0) + 2n
      set ok = 0
      let x0 = m_i0*1e6
      let xw = m_iw*1e6
      echo "cmp: error: VRECT $vv V: coarse ramp: the supply current moved after the operating point, so the bias did not start in its working state ($&x0 uA at 0 s, $&xw uA on average before the first event)"
    end
  end
  if $ok = 1
    if m_gd > h | m_gf > h
      set ok = 0
      echo "cmp: error: VRECT $vv V: coarse ramp: gd or gf rose with ARM and FEN low (highest gd $&m_gd V, gf $&m_gf V)"
    end
  end
  if $ok = 1
    if m_o0 > h | m_o1 < h | m_o2 > h
      set ok = 0
      echo "cmp: error: VRECT $vv V: coarse ramp: ON not low before the ramp, high at its bottom and low at its end"
    end
  end
  if $ok = 1
    if abs(m_ton) > 1e98 | abs(m_toff) > 1e98
      set ok = 0
      echo "cmp: error: VRECT $vv V: coarse ramp: ON did not cross VRECT/2 on the ramp"
    end
  end
  if $ok = 0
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
  if $npass = 0
    let x = m_i0*1e6
    set i_op = "$&x"
  end
  destroy all
  echo "cmp: VRECT $vv V: coarse trip on $ton_mv mV, off $toff_mv mV at $crate mV/us"

  * ---- 1b. trip points, fine ramp through windows from 4 mV before to 3 mV past the coarse trips
  if $npass = 0
    let tc_on = $ton_mv*1e-3
    let tc_off = $toff_mv*1e-3
    let bst = max(tc_on, tc_off) + 10m
    let a1 = tc_on + 4m
    let a2 = tc_on - 3m
    let a3 = tc_on - 10m
    let a4 = tc_off - 4m
    let a5 = tc_off + 3m
    let f0 = 3u
    let f1 = f0 + abs(bst - a1)/1e3
    let f2 = f1 + (a1 - a2)/f_rate
    let f3 = f2 + 5u
    let f4 = f3 + abs(a2 - a3)/1e3
    let f5 = f4 + 5u
    let f6 = f5 + abs(a4 - a3)/1e3
    let f7 = f6 + (a5 - a4)/f_rate
    let f8 = f7 + 5u
    alter @vb[pwl] = [ 0 $&bst $&f0 $&bst $&f1 $&a1 $&f2 $&a2 $&f3 $&a2 $&f4 $&a3 $&f5 $&a3 $&f6 $&a4 $&f7 $&a5 $&f8 $&a5 ]
    tran 10n $&f8 0 0.5u
    let m_i0 = vaq#branch[0]
    let m_iw = 1e99
    let m_o1 = 1e99
    let m_o3 = 1e99
    let m_o6 = 1e99
    let m_o8 = 1e99
    let m_fon = 1e99
    let m_foff = 1e99
    let m_gd = 1e99
    let m_gf = 1e99
    let tqa = f0/2
    meas tran m_iw avg vaq#branch from=$&tqa to=$&f0
    meas tran m_o1 find v(on) at=$&f1
    meas tran m_o3 find v(on) at=$&f3
    meas tran m_o6 find v(on) at=$&f6
    let f8m = f8 - 1u
    meas tran m_o8 find v(on) at=$&f8m
    meas tran m_gd max v(xdut.gd) from=0 to=$&f8
    meas tran m_gf max v(xdut.gf) from=0 to=$&f8
    meas tran m_fon find v(b) when v(on)=$&h rise=1 td=$&f1
    meas tran m_foff find v(b) when v(on)=$&h fall=1 td=$&f6
    set ok = 1
    if abs(m_iw) > 1e98 | abs(m_o1) > 1e98 | abs(m_o3) > 1e98 | abs(m_o6) > 1e98 | abs(m_o8) > 1e98 | abs(m_gd) > 1e98 | abs(m_gf) > 1e98
      set ok = 0
      echo "cmp: error: VRECT $vv V: fine ramp: ON, the gates or the supply current could not be read"
    end
    if $ok = 1
      if abs(m_iw - m_i0) > 0.02*abs(m_i0) + 2n
        set ok = 0
        let x0 = m_i0*1e6
        let xw = m_iw*1e6
        echo "cmp: error: VRECT $vv V: fine ramp: the supply current moved after the operating point ($&x0 uA at 0 s, $&xw uA on average before the first event)"
      end
      if m_gd > h | m_gf > h
        set ok = 0
        echo "cmp: error: VRECT $vv V: fine ramp: gd or gf rose with ARM and FEN low (highest gd $&m_gd V, gf $&m_gf V)"
      end
    end
    if $ok = 1
      if m_o1 > h | m_o3 < h | m_o6 < h | m_o8 > h
        set ok = 0
        echo "cmp: error: VRECT $vv V: fine ramp: a trip point lies outside its window"
      end
    end
    if $ok = 1
      if abs(m_fon) > 1e98 | abs(m_foff) > 1e98
        set ok = 0
        echo "cmp: error: VRECT $vv V: fine ramp: ON did not cross VRECT/2 in a window"
      end
    end
    if $ok = 0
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

  * ---- 2. delay: 50 mV steps past the trip points, FEN high, ARM raised at 0.2 us
  alter @vfenu[pwl] = [ 0 1 1 1 ]
  alter @varmu[pwl] = [ 0 0 0.2u 0 0.21u 1 ]
  let ton = $ton_mv*1e-3
  let toff = $toff_mv*1e-3
  let bon = ton - 0.05
  let boff = toff + 0.05
  let ts1 = 1.5u
  if $npass = 0
    let shold = s_h0
    let send = s_e0
    let smax = s_max0
  else
    let shold = s_h1
    let send = s_e1
    let smax = s_max1
  end
  let ts1e = ts1 + 1n
  let ts2 = ts1 + shold
  let ts2e = ts2 + 1n
  let ts3 = ts2 + send
  alter @vb[pwl] = [ 0 $&boff $&ts1 $&boff $&ts1e $&bon $&ts2 $&bon $&ts2e $&boff $&ts3 $&boff ]
  tran 1n $&ts3 0 $&smax
  let m_i0 = vaq#branch[0]
  let m_iw = 1e99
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
  let m_hon = 1e99
  let tw1 = ts1 - 0.5u
  let tw2 = ts2 - 0.5u
  let ts3m = ts3 - 0.2u
  let tqa = ts1/2
  meas tran m_iw avg vaq#branch from=$&tqa to=$&ts1
  meas tran m_sd0 find v(xdut.gd) at=$&ts1
  meas tran m_sd1 find v(xdut.gd) at=$&ts2
  meas tran m_sd2 find v(xdut.gd) at=$&ts3m
  meas tran m_sf0 find v(xdut.gf) at=$&ts1
  meas tran m_sf1 find v(xdut.gf) at=$&ts2
  meas tran m_sf2 find v(xdut.gf) at=$&ts3m
  meas tran m_hon find v(hon) at=$&ts2
  meas tran m_tb1 when v(b)=$&ton fall=1 td=$&tw1
  meas tran m_tgd1 when v(xdut.gd)=$&h rise=1 td=$&tw1
  meas tran m_tgf1 when v(xdut.gf)=$&h rise=1 td=$&tw1
  meas tran m_tb2 when v(b)=$&toff rise=1 td=$&tw2
  meas tran m_tgd2 when v(xdut.gd)=$&h fall=1 td=$&tw2
  meas tran m_tgf2 when v(xdut.gf)=$&h fall=1 td=$&tw2
  set ok = 1
  if abs(m_iw) > 1e98 | abs(m_sd0) > 1e98 | abs(m_sd1) > 1e98 | abs(m_sd2) > 1e98 | abs(m_sf0) > 1e98 | abs(m_sf1) > 1e98 | abs(m_sf2) > 1e98 | abs(m_hon) > 1e98
    set ok = 0
    echo "cmp: error: VRECT $vv V: delay steps: a gate, HON or the supply current could not be read"
  end
  if $ok = 1
    if abs(m_iw - m_i0) > 0.02*abs(m_i0) + 2n
      set ok = 0
      let x0 = m_i0*1e6
      let xw = m_iw*1e6
      echo "cmp: error: VRECT $vv V: delay steps: the supply current moved after the operating point ($&x0 uA at 0 s, $&xw uA on average before the first event)"
    end
    if m_hon > h
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: HON still high at the off step (flip_ctrl's minimum on-time is longer than the hold)"
    end
  end
  if $ok = 1
    if m_sd0 > h | m_sf0 > h | m_sd1 < h | m_sf1 < h | m_sd2 > h | m_sf2 > h
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: gd and gf not low before the on step, high before the off step and low at the end"
    end
  end
  if $ok = 1
    if abs(m_tb1) > 1e98 | abs(m_tb2) > 1e98 | abs(m_tgd1) > 1e98 | abs(m_tgd2) > 1e98 | abs(m_tgf1) > 1e98 | abs(m_tgf2) > 1e98
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: a crossing was not found"
    end
  end
  if $ok = 1
    let don_gd = (m_tgd1 - m_tb1)*1e9
    let don_gf = (m_tgf1 - m_tb1)*1e9
    let doff_gd = (m_tgd2 - m_tb2)*1e9
    let doff_gf = (m_tgf2 - m_tb2)*1e9
    if don_gd <= 0 | don_gf <= 0 | doff_gd <= 0 | doff_gf <= 0
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: a gate switched before B crossed its trip point"
    end
  end
  if $ok = 0
    let nerr = $nerr + 1
    set nerr = "$&nerr"
  else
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
  end
  destroy all

  * ---- 3. iq: B = 0 V, ARM and FEN low, EN low at the operating point and raised at 2 us (corner runs)
  if $npass = 0 & $mmrun = 0
    alter @vfenu[pwl] = [ 0 0 1 0 ]
    alter @varmu[pwl] = [ 0 0 1 0 ]
    alter @venu[pwl] = [ 0 0 2u 0 2.01u 1 ]
    let tq = 42u
    let tqe = tq + 1n
    let tend = tq + 4u
    alter @vb[pwl] = [ 0 0 $&tq 0 $&tqe $&bon $&tend $&bon ]
    tran 10n $&tend 0 1u
    let m_iidle = 1e99
    let m_ien1 = 1e99
    let m_ien2 = 1e99
    let m_on = 1e99
    let m_itot = 1e99
    let tendm = tend - 1u
    meas tran m_iidle avg vaq#branch from=0.2u to=1.8u
    meas tran m_ien1 avg vaq#branch from=22u to=32u
    meas tran m_ien2 avg vaq#branch from=32u to=42u
    meas tran m_on find v(on) at=$&tendm
    meas tran m_itot avg vdd#branch from=32u to=42u
    set ok = 1
    if abs(m_iidle) > 1e98 | abs(m_ien1) > 1e98 | abs(m_ien2) > 1e98 | abs(m_on) > 1e98 | abs(m_itot) > 1e98
      set ok = 0
      echo "cmp: error: VRECT $vv V: iq: a measure failed"
    else
      if abs(m_ien1 - m_ien2) > 0.01*abs(m_ien2) + 1n
        set ok = 0
        echo "cmp: error: VRECT $vv V: iq: not settled (the means over 20 to 30 us and 30 to 40 us after EN's edge differ)"
      end
      if m_on < h
        set ok = 0
        echo "cmp: error: VRECT $vv V: iq: ON stays low with B at trip_on - 50 mV, so the bias is not running"
      end
      if abs(m_ien2 - $i_op*1e-6) > 0.02*abs(m_ien2) + 2n
        set ok = 0
        echo "cmp: error: VRECT $vv V: iq: the bias after EN's edge differs from the operating point that the other parts start from ($i_op uA)"
      end
    end
    if $ok = 0
      let nerr = $nerr + 1
      set nerr = "$&nerr"
    else
      let iqi = m_iidle*1e6
      let iqe = (m_ien1 + m_ien2)/2*1e6
      echo "iq_n_idle_ua = $&iqi"
      echo "iq_n_en_ua = $&iqe"
      let ifc = (-m_itot - m_ien2)*1e6
      echo "cmp: iq: $i_op uA at the operating point with EN high; flip_ctrl draws $&ifc uA with ARM low"
    end
    destroy all
  end

  * ---- 4. VRECT step: B held 5 mV above trip_on, EN, ARM high, FEN low; VRECT +100 mV and back in 1 us
  if $npass = 0
    alter @venu[pwl] = [ 0 1 1 1 ]
    alter @vfenu[pwl] = [ 0 0 1 0 ]
    alter @varmu[pwl] = [ 0 0 0.5u 0 0.51u 1 ]
    let bhi = max(ton, toff) + 20m
    let bst = ton + 5m
    let v1 = 6u
    let v2 = v1 + 1u
    let v3 = v2 + 10u
    let v4 = v3 + 1u
    let v5 = v4 + 10u
    let v5e = v5 + 1n
    let v6 = v5 + 3u
    let v7 = v6 + 0.5u
    let v0 = v1 - 0.1u
    alter @vb[pwl] = [ 0 $&bhi 1u $&bhi 3u $&bst $&v5 $&bst $&v5e $&bon $&v7 $&bon ]
    alter @vst[pwl] = [ 0 0 $&v1 0 $&v2 0.1 $&v3 0.1 $&v4 0 $&v7 0 ]
    tran 10n $&v7 0 0.2u
    alter @vst[pwl] = [ 0 0 1 0 ]
    let m_i0 = vaq#branch[0]
    let m_iw = 1e99
    let m_s0 = 1e99
    let m_s6 = 1e99
    let m_cg0 = 1e99
    let m_cgmax = 1e99
    let m_cgmin = 1e99
    meas tran m_iw avg vaq#branch from=0.1u to=0.45u
    meas tran m_s0 find v(on) at=$&v0
    meas tran m_s6 find v(on) at=$&v6
    meas tran m_cg0 find v(xdut.cg) at=$&v0
    meas tran m_cgmax max v(xdut.cg) from=$&v1 to=$&v5
    meas tran m_cgmin min v(xdut.cg) from=$&v1 to=$&v5
    set ok = 1
    if abs(m_iw) > 1e98 | abs(m_s0) > 1e98 | abs(m_s6) > 1e98 | abs(m_cg0) > 1e98 | abs(m_cgmax) > 1e98 | abs(m_cgmin) > 1e98
      set ok = 0
      echo "cmp: error: VRECT step: ON, cg or the supply current could not be read"
    end
    if $ok = 1
      if abs(m_iw - m_i0) > 0.02*abs(m_i0) + 2n
        set ok = 0
        let x0 = m_i0*1e6
        let xw = m_iw*1e6
        echo "cmp: error: VRECT step: the supply current moved after the operating point ($&x0 uA at 0 s, $&xw uA on average before the first event)"
      end
      if m_s0 > h
        set ok = 0
        echo "cmp: error: VRECT step: ON high with B 5 mV above trip_on before the step"
      end
      if m_s6 < h
        set ok = 0
        echo "cmp: error: VRECT step: ON did not rise with B at trip_on - 50 mV after the steps, so no edge count can be trusted"
      end
    end
    if $ok = 1
      let n1 = length(time) - 1
      let n2 = length(time) - 2
      let sw = (v(on) gt v(vrect)/2) * (time ge v1) * (time le v5)
      let nsv = sw[1,n1] * (1 - sw[0,n2])
      let nst = floor(mean(nsv)*length(nsv) + 0.5)
      let dcg = max(m_cgmax - m_cg0, m_cg0 - m_cgmin)*1e3
      echo "vstep_on_n = $&nst"
      echo "cmp: VRECT step: B at trip_on + 5 mV; largest excursion of xdut.cg $&dcg mV"
    else
      let nerr = $nerr + 1
      set nerr = "$&nerr"
    end
    destroy all
  end
  set npass = 1
end

* ---- 5. delivery: B held at 0 V, then released with 70 uA * sin(theta) out of it, theta from 70 to
*      190 degrees at 200 Hz, 25 nF + 2 pF on B, EN and ARM high, FEN low
* Run theta 10 degrees past the current's zero. The 25 nF on the pass device's resistance lags the
* pass current behind the source (62 us at 2.5 kOhm), so the release can come after the zero.
alter vdd dc = $vr
alter @venu[pwl] = [ 0 1 1 1 ]
alter @vfenu[pwl] = [ 0 0 1 0 ]
alter @varmu[pwl] = [ 0 0 1u 0 1.01u 1 ]
alter @vb[pwl] = [ 0 0 1 0 ]
alter cdl = 25.002n
let tds = 5u
let tdso = tds + 1n
let tde = tds + 5m*120/360
alter @vbsc[pwl] = [ 0 1 $&tds 1 $&tdso 0 ]
alter @vdlph[pwl] = [ 0 0 $&tds 0 $&tdso 0.38889 $&tde 1.05556 ]
tran 10n $&tde 0 1u
alter cdl = 2p
alter @vbsc[pwl] = [ 0 1 1 1 ]
alter @vdlph[pwl] = [ 0 0 1 0 ]
let h = $vr/2
let hh = 0.95*$vr
let m_i0 = vaq#branch[0]
let m_iw = 1e99
let m_dg0 = 1e99
let m_r1 = 1e99
let m_rn = 1e99
let m_rl = 1e99
let m_fn = 1e99
let m_fl = 1e99
let m_bmin0 = 1e99
let m_bmin = 1e99
meas tran m_iw avg vaq#branch from=2.5u to=$&tds
meas tran m_dg0 find v(xdut.gd) at=$&tds
let n1 = length(time) - 1
let n2 = length(time) - 2
let m_dg1 = v(xdut.gd)[n1]
let dg = (v(xdut.gd) gt h) * (time ge tds)
let nrv = dg[1,n1] * (1 - dg[0,n2])
let nfv = dg[0,n2] * (1 - dg[1,n1])
let nr = floor(mean(nrv)*length(nrv) + 0.5)
let nf = floor(mean(nfv)*length(nfv) + 0.5)
set ok = 1
if abs(m_dg0) > 1e98 | abs(m_iw) > 1e98
  set ok = 0
  echo "cmp: error: delivery: gd or the supply current could not be read"
else
  if abs(m_iw - m_i0) > 0.02*abs(m_i0) + 2n
    set ok = 0
    let x0 = m_i0*1e6
    let xw = m_iw*1e6
    echo "cmp: error: delivery: the supply current moved after the operating point ($&x0 uA at 0 s, $&xw uA on average before the first event)"
  end
  if m_dg0 > h
    set ok = 0
    echo "cmp: error: delivery: gd high before B was released"
  end
end
if $ok = 1
  if nr < 1
    set ok = 0
    echo "cmp: error: delivery: gd never rose through VRECT/2 (the diode never turned on)"
  end
end
if $ok = 1
  if m_dg1 > h | nf < nr
    set ok = 0
    echo "cmp: error: delivery: gd still high at the end (the diode never released)"
  end
end
if $ok = 1
  meas tran m_r1 when v(xdut.gd)=$&h rise=1 td=$&tds
  meas tran m_rn when v(xdut.gd)=$&h rise=$&nr td=$&tds
  meas tran m_rl when v(xdut.gd)=$&h rise=last td=$&tds
  meas tran m_fn when v(xdut.gd)=$&h fall=$&nr td=$&tds
  meas tran m_fl when v(xdut.gd)=$&h fall=last td=$&tds
  if abs(m_r1) > 1e98 | abs(m_rn) > 1e98 | abs(m_rl) > 1e98 | abs(m_fn) > 1e98 | abs(m_fl) > 1e98
    set ok = 0
    echo "cmp: error: delivery: edge count undecided (no rise or fall number $&nr, or no last one)"
  else
    if m_rn <> m_rl | m_fn <> m_fl | nf <> nr | m_fl < m_rl
      set ok = 0
      echo "cmp: error: delivery: edge count undecided (rise $&nr at $&m_rn s, last rise at $&m_rl s, $&nf falls)"
    end
  end
end
if $ok = 1
  meas tran m_bmin0 min v(b) from=$&tds to=$&m_r1
  meas tran m_bmin min v(b) from=$&tds to=$&tde
  * Read the release current 50 ns ahead of gd's fall, because during the gate's edge the pin
  * current also carries the edge's coupling through the pass device.
  let tk = m_fl - 50n
  let m_irel = 1e99
  let m_gk = 1e99
  meas tran m_irel find vam#branch at=$&tk
  meas tran m_gk find v(xdut.gd) at=$&tk
  if abs(m_bmin0) > 1e98 | abs(m_bmin) > 1e98 | abs(m_irel) > 1e98 | abs(m_gk) > 1e98
    set ok = 0
    echo "cmp: error: delivery: B or the pass current could not be read"
  else
    if tk < m_rl | m_gk < hh
      set ok = 0
      echo "cmp: error: delivery: gd not fully on 50 ns before the release, so the release current is undecided"
    end
  end
end
if $ok = 0
  let nerr = $nerr + 1
  set nerr = "$&nerr"
else
  let irel = m_irel*1e6
  let x = m_bmin0*1e3
  let tdlv = (m_fl - m_r1)*1e6
  echo "dlv_edges_n = $&nr"
  echo "i_rel_n_ua = $&irel"
  echo "v_b_min_n_mv = $&x"
  echo "tdlv_n_us = $&tdlv"
  let x = m_bmin*1e3
  let ton_us = (m_r1 - tds)*1e6
  let trel_us = (m_fl - tds)*1e6
  let isrc = 70*sin(pi*(7/18 + (m_fl - tds)/(tde - tds)*(2/3)))
  let threl = 70 + (m_fl - tds)/(tde - tds)*120
  echo "cmp: delivery: VRECT $vr V; turn-on $&ton_us us and release $&trel_us us after B was released; lowest B $&x mV"
  echo "cmp: delivery: source current at the release $&isrc uA (theta $&threl degrees); trip points on $ton_n mV, off $toff_n mV"
  let m_onr = 1e99
  meas tran m_onr when v(on)=$&h rise=1 td=$&tds
  if abs(m_onr) < 1e98
    let x = (m_onr - m_r1)*1e9
    echo "cmp: delivery: ON rose through VRECT/2 $&x ns after gd (negative: before)"
  else
    echo "cmp: delivery: ON never rose through VRECT/2, so gd rose on HON alone"
  end
  let n1 = length(time) - 1
  let n2 = length(time) - 2
  let so = (v(on) gt h) * (time gt m_fl)
  let nov = so[1,n1] * (1 - so[0,n2])
  let non = floor(mean(nov)*length(nov) + 0.5)
  echo "cmp: delivery: ON rose $&non times after the release, with gd held off by HOFF"
end
destroy all

if $nerr > 0
  echo "cmp: error: $nerr part(s) failed; their figures and those that depend on them are not printed"
  quit 1
end
quit 0
.endc
.end
