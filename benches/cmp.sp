* cmp bench: adiode_n with flip_ctrl and the pin-B damper
*
* The bench measures the ground-referred active diode adiode_n (comparator COM_N, gates, pass device)
* together with flip_ctrl, which holds its delivery gate through one delivery, with the damper on B.
* It prints trip points, delays, quiescent current, the response to a step on VRECT, one delivery
* driven through the transducer and the start and end of an N to P flip as "name = number".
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
* | delay_n_on_ns   | ns   | 50 mV step past trip_on to gd at VRECT/2 (FEN low)                     |
* | delay_n_off_ns  | ns   | 50 mV step past trip_off to gd at VRECT/2                              |
* | delay_n_ns      | ns   | the worse of the two edges                                             |
* | delay_n_low_ns  | ns   | delay_n_ns at VRECT 1.7 V (corner runs)                                |
* | iq_n_idle_ua    | uA   | adiode_n's current from VRECT with EN low (corner runs)                |
* | iq_n_en_ua      | uA   | the same with EN high and the bias settled (corner runs)               |
* | dlv_edges_n     |      | rising edges of gd in one delivery                                     |
* | i_rel_n_ua      | uA   | pass current at the release, forward positive                          |
* | v_b_min_n_mv    | mV   | lowest B in a delivery before the turn-on                              |
* | tdlv_n_us       | us   | from the turn-on (gd rising through VRECT/2) to the release (last fall)|
* | vstep_on_n      |      | rising edges of ON while VRECT steps by 100 mV with B held 5 mV off    |
* | ring_n_mv       | mV   | B's swing back below the release point within 20 us of the release     |
* | settle_n_us     | us   | from the release until B stays within 1 mV of the transducer's node    |
* | b_flip_n_mv     | mV   | lowest B in the first 500 ns of an N to P flip                         |
* | gf_flip_n_ns    | ns   | from the switch closing to gf rising through VRECT/2                   |
* | flip_end_n_ns   | ns   | gf's fall against the zero of L's current (positive: late)             |
* | b_swing_n_mv    | mV   | B's first peak after the flip's release, against VRECT                 |
*
* ring_n_mv and settle_n_us come from src/timflip/ring.py, which reads ring_n.dat and run.log.
*
* Cost with one thread and the tolerances below, on the extracted cells with signoff's header: 40 to
* 44 CPU-s a corner run and 27 a mismatch run (sign-off run C, doc/budget.md). Standalone, the kit's
* .lib line adds about 7 CPU-s.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/adiode_n.spice
.include ../build/netlist/flip_ctrl.spice
.include ../build/netlist/damper.spice
.include ../build/source/transducer_n.spice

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
Bfen  FEN   0 V = v(VRECT)*v(fenu)*(1 - min(max(v(fl), 0), 1))
Bfon  FON   0 V = v(VRECT)*v(fonu)
Barm  ARM   0 V = v(VRECT)*v(armu)

* flip-end latch of the flip part, standing in for flip_ctrl's, which is not drawn yet
* Once v(flarm) is high, fl settles at 1 V with a 1 ns time constant after gf falls through VRECT/2 and
* takes FEN low, so that the released diode cannot fire again on B's swing. The latch's input is a
* tanh 0.1 V wide, because a hard step there stalled the time step at gf's fall.
Vflarm flarm 0 PWL(0 0 1 0)
Bfl   0     fl I = 0.5m*u(v(flarm) - 0.5)*(1 + tanh((v(VRECT)/2 - v(xdut.gf))/0.1))*(1 - v(fl))
Cfl   fl    0 1p
Rfl   fl    0 1g

* B from Vb through 1 Ohm while v(bsc) = 1, released while v(bsc) = 0
* The switched sources here are 1 S, not more: at 1 kS their current's rounding passed abstol and
* the operating points of the delivery part failed.
Vb    bs    0 PWL(0 0 1 0)
Vbsc  bsc   0 PWL(0 1 1 1)
Bbs   bs    B I = v(bs,B)*v(bsc)

* pin capacitance while the transducer is off B; the transducer brings its own
Cdl   B     0 2p

* transducer for the delivery and flip parts, joined to B by altering Rtr to 1 mOhm
* Pin A is held at VRECT through 1 Ohm (SW1, state N) while v(s1c) = 1 and joined to VSS while
* v(s2c) = 1. Both are open outside the delivery and flip parts, because a step on VRECT would
* otherwise ring L with the floating pin's 2 pF for the whole VRECT-step part. The bench's SW2 has the sizer's 150 um switch resistance at tt, 13 Ohm. Rtr is a plain
* resistor, because a switched source in its place stalled the time step at flip_ctrl's ARM edge.
Xsrc  af    bt 0 transducer_n
Vs1c  s1c   0 PWL(0 0 1 0)
Vs2c  s2c   0 PWL(0 0 1 0)
Rtr   bt    B 1e12
Bsw1  VRECT af I = v(VRECT,af)*v(s1c)
Bsw2  af    0 I = v(af)/13*v(s2c)

* leaks that keep the transducer's nodes defined at the operating point while its switches are open
Rlkt  bt    0 1g
Rlka  af    0 1g

* pin-B damper
xdmp  B 0 damper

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
* chgtol is 1e-15 C and vntol 0.1 uV, not ngspice's 1e-14 C and 1 uV, because the solver otherwise
* accepts a step at the comparator's turn-on in which both of flip_ctrl's latches, seen and done, have
* flipped with no input: 7 of 30 mismatch samples at tt 3.7 V with chgtol 1e-14, and sample 15 or 16
* of 30 with chgtol 1e-15 or 1e-16 once the delivery ran through the transducer. The latch nodes hold
* only tens of fC.
option method=gear reltol=1e-4 trtol=1 chgtol=1e-15 vntol=1e-7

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

save v(b) v(on) v(vrect) v(hon) v(hoff) v(xdut.gd) v(xdut.gf) v(xdut.cg) v(fen) v(af) v(xsrc.t) l.xsrc.l1#branch vam#branch vaq#branch vdd#branch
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

  * ---- 2. delay: 50 mV steps past the trip points to gd, FEN low, ARM raised at 0.2 us
  * FEN raises the bias about 9 times in a flip, so the delay is taken with it low, as in a delivery.
  alter @vfenu[pwl] = [ 0 0 1 0 ]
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
  let m_sd0 = 1e99
  let m_sd1 = 1e99
  let m_sd2 = 1e99
  let m_hon = 1e99
  let tw1 = ts1 - 0.5u
  let tw2 = ts2 - 0.5u
  let ts3m = ts3 - 0.2u
  let tqa = ts1/2
  meas tran m_iw avg vaq#branch from=$&tqa to=$&ts1
  meas tran m_sd0 find v(xdut.gd) at=$&ts1
  meas tran m_sd1 find v(xdut.gd) at=$&ts2
  meas tran m_sd2 find v(xdut.gd) at=$&ts3m
  meas tran m_hon find v(hon) at=$&ts2
  meas tran m_tb1 when v(b)=$&ton fall=1 td=$&tw1
  meas tran m_tgd1 when v(xdut.gd)=$&h rise=1 td=$&tw1
  meas tran m_tb2 when v(b)=$&toff rise=1 td=$&tw2
  meas tran m_tgd2 when v(xdut.gd)=$&h fall=1 td=$&tw2
  set ok = 1
  if abs(m_iw) > 1e98 | abs(m_sd0) > 1e98 | abs(m_sd1) > 1e98 | abs(m_sd2) > 1e98 | abs(m_hon) > 1e98
    set ok = 0
    echo "cmp: error: VRECT $vv V: delay steps: gd, HON or the supply current could not be read"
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
    if m_sd0 > h | m_sd1 < h | m_sd2 > h
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: gd not low before the on step, high before the off step and low at the end"
    end
  end
  if $ok = 1
    if abs(m_tb1) > 1e98 | abs(m_tb2) > 1e98 | abs(m_tgd1) > 1e98 | abs(m_tgd2) > 1e98
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: a crossing was not found"
    end
  end
  if $ok = 1
    let d_on = (m_tgd1 - m_tb1)*1e9
    let d_off = (m_tgd2 - m_tb2)*1e9
    if d_on <= 0 | d_off <= 0
      set ok = 0
      echo "cmp: error: VRECT $vv V: delay steps: gd switched before B crossed its trip point"
    end
  end
  if $ok = 0
    let nerr = $nerr + 1
    set nerr = "$&nerr"
  else
    let d_all = max(d_on, d_off)
    echo "cmp: VRECT $vv V: delay on $&d_on ns, off $&d_off ns"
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

* ---- 5. delivery through the transducer (state N: A at VRECT), EN high, ARM raised at 0.2 us, FEN low
* The sine starts into its negative half cycle at 0 s, so that L carries no current at the operating
* point. B is held at 0.4 VRECT, where an N to P flip at eta_F 0.6 leaves it, and released at 2 us;
* Cp then pulls it through the trip point near 70 degrees at 3.7 V. Run to 190 degrees of the 200 Hz
* source, because Cp on the delivery segment's resistance lags the pass current behind the source
* (about 62 us at 2.5 kOhm), and the ring after the release needs 20 us more.
alter vdd dc = $vr
alter @venu[pwl] = [ 0 1 1 1 ]
alter @vfenu[pwl] = [ 0 0 1 0 ]
alter @varmu[pwl] = [ 0 0 0.2u 0 0.21u 1 ]
let vb0 = 0.4*$vr
alter @vb[pwl] = [ 0 $&vb0 1 $&vb0 ]
alter cdl = 1f
let tds = 2u
let tdso = tds + 1n
let tde = 190/360/200
alter @vbsc[pwl] = [ 0 1 $&tds 1 $&tdso 0 ]
alter @vs1c[pwl] = [ 0 1 1 1 ]
alter rtr = 1m
tran 10n $&tde 0 1u
let m_op = abs(v(xsrc.t)[0] - v(b)[0])
alter cdl = 2p
alter @vbsc[pwl] = [ 0 1 1 1 ]
alter @vb[pwl] = [ 0 0 1 0 ]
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
meas tran m_iw avg vaq#branch from=1u to=$&tds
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
  if m_op > 10m
    set ok = 0
    echo "cmp: error: delivery: the transducer's node and B differ by $&m_op V at 0 s, so the operating point was not reached"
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
  let thon = m_r1*360*200
  let threl = m_fl*360*200
  let isrc = -70*sin(2*pi*200*m_fl)
  echo "cmp: delivery: VRECT $vr V; turn-on at $&thon and release at $&threl degrees of the negative half cycle; lowest B $&x mV"
  echo "cmp: delivery: source current at the release $&isrc uA (out of B positive); trip points on $ton_n mV, off $toff_n mV"
  echo "cmp: ring_n: release $&m_fl s, release point $toff_n mV"
  set wr_singlescale
  set wr_vecnames
  wrdata ring_n.dat v(b) v(xsrc.t)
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

* ---- 6. N to P flip: B held at 0 V and A at VRECT until 1 us, so Cp starts at -VRECT with no
*      current in L; then SW2 closes, FEN and FON rise, FON falls 1 us later and the comparator
*      ends the flip; ARM low, so HOFF holds the delivery gate off
alter vdd dc = $vr
alter @venu[pwl] = [ 0 1 1 1 ]
alter @varmu[pwl] = [ 0 0 1 0 ]
let tsw = 1u
let tswe = tsw + 1n
let tfo = tsw + 1u
let tfoe = tfo + 1n
let tbf = tsw + 0.5u
let tfa = tsw + 1.5u
let tfae = tfa + 1n
let tfe = tsw + 12u
let tfem = tfe - 0.1u
alter @vbsc[pwl] = [ 0 1 $&tsw 1 $&tswe 0 ]
alter rtr = 1m
alter @vs1c[pwl] = [ 0 1 $&tsw 1 $&tswe 0 ]
alter @vs2c[pwl] = [ 0 0 $&tsw 0 $&tswe 1 ]
alter @vfenu[pwl] = [ 0 0 $&tsw 0 $&tswe 1 ]
alter @vfonu[pwl] = [ 0 0 $&tsw 0 $&tswe 1 $&tfo 1 $&tfoe 0 ]
* flarm's corner at tbf puts a time point at the end of the lowest-B window, which meas does not
* interpolate
alter @vflarm[pwl] = [ 0 0 $&tbf 0 $&tfa 0 $&tfae 1 ]
alter cdl = 1f
tran 1n $&tfe 0 20n
alter cdl = 2p
let h = $vr/2
let m_op = max(abs(v(xsrc.t)[0] - v(b)[0]), abs(v(af)[0] - $vr))
let m_i0 = vaq#branch[0]
let m_iw = 1e99
let m_gf0 = 1e99
let m_bf = 1e99
let m_tg = 1e99
let m_tz = 1e99
let m_tr = 1e99
let m_ipk = 1e99
let m_fen = 1e99
let m_ifl = 1e99
meas tran m_iw avg vaq#branch from=0.5u to=$&tsw
meas tran m_gf0 find v(xdut.gf) at=$&tsw
meas tran m_bf min v(b) from=$&tsw to=$&tbf
meas tran m_tg when v(xdut.gf)=$&h rise=1 td=0.5u
meas tran m_ipk min l.xsrc.l1#branch from=$&tfo to=$&tfe
meas tran m_tz when l.xsrc.l1#branch=0 rise=1 td=$&tfo
meas tran m_tr when v(xdut.gf)=$&h fall=1 td=$&tfo
meas tran m_fen find v(fen) at=$&tfem
meas tran m_ifl avg vaq#branch from=4u to=6u
set ok = 1
if abs(m_iw) > 1e98 | abs(m_gf0) > 1e98 | abs(m_bf) > 1e98 | abs(m_ipk) > 1e98 | abs(m_fen) > 1e98 | abs(m_ifl) > 1e98
  set ok = 0
  echo "cmp: error: flip: gf, B, the loop current, FEN or the supply current could not be read"
else
  if abs(m_iw - m_i0) > 0.02*abs(m_i0) + 2n
    set ok = 0
    let x0 = m_i0*1e6
    let xw = m_iw*1e6
    echo "cmp: error: flip: the supply current moved after the operating point ($&x0 uA at 0 s, $&xw uA on average before the switch)"
  end
  if m_gf0 > h
    set ok = 0
    echo "cmp: error: flip: gf high before the switch closed"
  end
  if m_op > 10m
    set ok = 0
    echo "cmp: error: flip: Cp does not start at -VRECT with no current in L ($&m_op V off at 0 s), so the operating point was not reached"
  end
end
if $ok = 1
  if abs(m_tg) > 1e98
    set ok = 0
    echo "cmp: error: flip: gf never rose through VRECT/2"
  end
  if abs(m_tz) > 1e98
    set ok = 0
    echo "cmp: error: flip: the loop current never came back through zero"
  end
  if abs(m_tr) > 1e98
    set ok = 0
    echo "cmp: error: flip: gf never fell after FON (the comparator did not end the flip)"
  end
end
if $ok = 1
  let tsq = m_tr + 1.5u
  if tsq > tfe
    set ok = 0
    echo "cmp: error: flip: gf fell less than 1.5 us before the run's end, so B's swing is undecided"
  end
  if m_fen > h
    set ok = 0
    echo "cmp: error: flip: FEN still high at the end (the bench's flip-end latch did not set)"
  end
end
if $ok = 1
  let m_bsw = 1e99
  let m_bpk = 1e99
  let m_ct = 1e99
  let m_ca = 1e99
  meas tran m_bsw max v(b) from=$&m_tr to=$&tsq
  meas tran m_bpk min v(b) from=$&tfo to=$&m_tz
  meas tran m_ct find v(xsrc.t) at=$&m_tz
  meas tran m_ca find v(af) at=$&m_tz
  if abs(m_bsw) > 1e98 | abs(m_bpk) > 1e98 | abs(m_ct) > 1e98 | abs(m_ca) > 1e98
    set ok = 0
    echo "cmp: error: flip: B's swing or Cp's voltage could not be read"
  end
end
if $ok = 0
  let nerr = $nerr + 1
  set nerr = "$&nerr"
else
  let x = m_bf*1e3
  echo "b_flip_n_mv = $&x"
  let x = (m_tg - tsw)*1e9
  echo "gf_flip_n_ns = $&x"
  let x = (m_tr - m_tz)*1e9
  echo "flip_end_n_ns = $&x"
  let x = (m_bsw - $vr)*1e3
  echo "b_swing_n_mv = $&x"
  let ipk = -m_ipk*1e3
  let eta = (m_ct - m_ca)/$vr
  let iqf = m_ifl*1e6
  echo "cmp: flip: peak current $&ipk mA, Cp from -$vr V to $&m_ct V at the current's zero (eta_F $&eta)"
  let ron = -m_bpk/(-m_ipk)
  echo "cmp: flip: lowest B $&m_bpk V after FON, $&ron Ohm at the peak current; adiode_n draws $&iqf uA with FEN high"
end
destroy all

if $nerr > 0
  echo "cmp: error: $nerr part(s) failed; their figures and those that depend on them are not printed"
  quit 1
end
quit 0
.endc
.end
