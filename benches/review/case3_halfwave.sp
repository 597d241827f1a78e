* case3_halfwave.sp -- timflip review deck, case 3: adiode_n as the half-wave low diode, ON chatter
*
* README: review deck; it signs off nothing. The run folder supplies four files (case3_halfwave.sh
*   makes them; or by hand, as below):
*     corner.sp         .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt  and  .temp 27
*     cell.spice        the adiode_n netlist under test (subckt adiode_n B EN FEN ON VRECT VSS), e.g. the
*                       extracted one, build/signoff/rectifier/netlists/adiode_n.spice
*     transducer.spice  copy of build/source/transducer.spice (make source; from spec/reference.toml)
*     .spiceinit        copy of /opt/pdk/sky130A/libs.tech/ngspice/spinit
*   With those and a copy of this deck in the run folder, from it:
*     OMP_NUM_THREADS=1 /usr/bin/time -f 'cpu_user_s = %U cpu_sys_s = %S' \
*       ngspice -b case3_halfwave.sp > run.log 2>&1
*   or: bash benches/review/case3_halfwave.sh RUNDIR CORNER TEMP NETLIST  (copies the deck in, runs it)
*   Exit 0 with `name = value` lines; exit 1 after a `case3: error:` line if a figure cannot be had.
*
* Circuit (the design review's half-wave case):
*   VRECT held at vrect = 3.7 V by an ideal source (no store, no load).
*   Source: the reference transducer subcircuit (Ip 70 uA sine at 200 Hz, phase 0, Cp 25 nF, Rp 1 MOhm,
*     L 390 uH with R_L 5 Ohm to pin B, C_pin 2 pF on each pin; all inside transducer.spice, none added
*     here), pin A and VSS of it on VSS, pin B on B. Ip > 0 drives B up.
*   Low diode: adiode_n, B = B, VSS = VSS, EN raised 0 -> VRECT at 5 us with a 10 ns edge (its bias
*     starts on EN's rising edge), FEN = 0. ON is its delivery gate's state, only observed. Since the
*     delivery rule (review C1) the cell holds its gates off after a release until EN falls, so EN
*     falls for 50 us at 7 and 12 ms (mid of the positive half cycles, the cell idle), re-arming it once
*     a cycle as the control will; with EN held high deliveries 2 and 3 ran on the body diode (B to
*     -428 and -528 mV; run of the repaired cell, tt).
*   High diode (the other half cycle): the junction of D1 as in case1/case2 -- pfet_g5v0d10v5 W 1000 um
*     L 0.5 um nf 100, d = B, g = s = b = VRECT (off); its p+ drain to n-well junction is the diode
*     B -> VRECT (ad/as/pd/ps by the xschem sky130 symbol formulas, 0.29 um diffusion; the channel is off
*     but not cut, so its subthreshold current is in too).
*   Operating point with EN = 0 and Ip = 0: B = 0 (L and Rp to VSS).
* Analysis: tran 2u 15m 0 2u -- three cycles of 200 Hz, max step 2 us; ngspice default tolerances
*   (reltol 1e-3, abstol 1e-12, vntol 1e-6, trtol 7), no .option; one thread.
* Delivery window (low diode conducting): Ip's negative half cycles are [(k-1/2)/f, k/f]; B, which
*   peaked at about VRECT + one junction drop, reaches VSS late in each, and the cell conducts until
*   the current in L turns, after Ip's zero (66 us after it at tt 27 C, run case3_tt27_diag).
*   Window k = [(k-0.12)/f, (k+0.1)/f]: [4.4, 5.5] ms for k = 1, [9.4, 10.5] and [14.4, 15.0] ms (the
*   run ends) for k = 2, 3.
*   Window 1 is the review's "first delivery" with its end moved from 5.0 to 5.5 ms so that the end of
*   the delivery, where ON re-trips, is inside; on_edges_to_5ms is the count over the review's
*   [4.4, 5.0] ms. Checks (error if not): B's first fall through 0 V after 1/(2f) (t_b_below0_s) lies in
*   [4.4, 5.0] ms; ON is below VRECT/2 at 5.5 ms (the delivery ended inside window 1).
*   b_min_mv is B's minimum in window 1; t_on_fall_s the first fall of ON through VRECT/2 after 4.4 ms.
* Counting edges: a rising edge of ON is a pair of accepted time points (t[i-1], t[i]) with
*   v(ON)[i-1] <= VRECT/2 < v(ON)[i]; it counts in a window if t[i] lies in (t1, t2]. Counted by a vector
*   sum over the saved waveform (every accepted point is looked at; nothing is sampled), and again by
*   `meas when v(on)=VRECT/2 rise=k td=4.4m` for k = 1, 2, ... until it fails or passes 5.5 ms (upper
*   bound kmax = 5000, reaching it is an error). The two counts must agree, else error. Both count the
*   edges of the simulated waveform: a toggle faster than the steps the tolerances allow is not in it
*   (the count depends on reltol, trtol and the max step: here the review's max step, ngspice's
*   default tolerances).
* Prints: vrect_v, t_b_below0_s, on_edges (window 1), on_edges_meas (same, by meas), on_edges_to_5ms,
*   b_min_mv, t_on_fall_s, then on_edges_w2, on_edges_w3, b_min_mv_w2, b_min_mv_w3, on_edges_total
*   (0 to 15 ms, with the pulse of ON at EN's rise), time_points (accepted), rusage (accepted points,
*   iterations, analysis time). CPU seconds (user + sys) come from /usr/bin/time around the run.

.include corner.sp
.include cell.spice
.include transducer.spice

.param vrect=3.7 wp=1000 nfp=100

Vrect vrect 0 {vrect}
Ven   en 0 PWL(0 0 5u 0 5.01u {vrect} 7m {vrect} 7.00001m 0 7.05m 0 7.05001m {vrect}
+ 12m {vrect} 12.00001m 0 12.05m 0 12.05001m {vrect})
Vfen  fen 0 0
Xsrc  0 b 0 transducer
xdut  b en fen on vrect 0 adiode_n
XD1   b vrect vrect vrect sky130_fd_pr__pfet_g5v0d10v5 W={wp} L=0.5 nf={nfp}
+ ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)}

.control
set num_threads=1
set nerr = 0
set f = 200
set kmax = 5000
save v(b) v(on) v(vrect)
tran 2u 15m 0 2u

* the run must reach 15 ms
let n = length(time)
let tlast = time[n-1]
if tlast < 15m*(1-1e-9)
  echo "case3: error: transient stopped at $&tlast s of 15 ms"
  quit 1
end
let vr = v(vrect)[0]
let vh = vr/2
set vhs = "$&vh"
echo "vrect_v = $&vr"
let hi = v(on) gt vh
let ti = time[1,n-1]
let redge = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let tot = mean(redge)*(n-1)
echo "on_edges_total = $&tot"

* delivery 1: B's first fall through VSS after Ip turns negative must lie in [4.4, 5.0] ms
let tb0 = -1
meas tran tb0 when v(b)=0 fall=1 td=2.5m
if tb0 < 4.4m
  echo "case3: error: B first below 0 V at $&tb0 s (-1: never), not inside window 1 [4.4, 5.0] ms"
  set nerr = 1
else
  if tb0 > 5.0m
    echo "case3: error: B first below 0 V at $&tb0 s, not inside window 1 [4.4, 5.0] ms"
    set nerr = 1
  end
end
echo "t_b_below0_s = $&tb0"

* windows k = 1..3: vector count and min of B
let k = 1
while k <= 3
  let t1 = (k-0.12)/$f
  let t2 = (k+0.1)/$f
  if t2 > tlast
    let t2 = tlast
  end
  set t1s = "$&t1"
  set t2s = "$&t2"
  let inw = (ti gt t1) & (ti le t2)
  let ek = mean(redge & inw)*(n-1)
  let bmin = 1e99
  meas tran bmin min v(b) from=$t1s to=$t2s
  if bmin > 1e98
    echo "case3: error: min v(b) in window $&k failed"
    set nerr = 1
  end
  let bmv = bmin*1000
  if k = 1
    set e1 = "$&ek"
    echo "on_edges = $&ek"
    let inr = (ti gt t1) & (ti le 5.0m)
    let er = mean(redge & inr)*(n-1)
    echo "on_edges_to_5ms = $&er"
    echo "b_min_mv = $&bmv"
  else
    echo "on_edges_w$&k = $&ek"
    echo "b_min_mv_w$&k = $&bmv"
  end
  let k = k + 1
end

* delivery 1 ended inside window 1: ON low at 5.5 ms
let on55 = 1e99
meas tran on55 find v(on) at=5.5m
if on55 > 1e98
  echo "case3: error: v(on) at 5.5 ms could not be read"
  set nerr = 1
else
  if on55 > vh
    echo "case3: error: ON still high at 5.5 ms ($&on55 V): the delivery did not end inside window 1"
    set nerr = 1
  end
end
let tonf = -1
meas tran tonf when v(on)=$vhs fall=1 td=4.4m
if tonf < 0
  echo "case3: error: ON never falls after 4.4 ms"
  set nerr = 1
end
echo "t_on_fall_s = $&tonf"

* window 1 again by meas ... rise=k, until it fails or passes 5.5 ms
let j = 0
let going = 1
while going
  let jn = j + 1
  if jn > $kmax
    echo "case3: error: $kmax edges in window 1 by meas and not done: raise kmax"
    set nerr = 1
    quit 1
  end
  set js = "$&jn"
  let tj = -1
  meas tran tj when v(on)=$vhs rise=$js td=4.4m
  if tj < 0
    let going = 0
  else
    if tj > 5.5m
      let going = 0
    else
      let j = jn
    end
  end
end
echo "on_edges_meas = $&j"
if abs(j - $e1) > 0.5
  echo "case3: error: window 1 edge counts disagree: vector $e1, meas $&j"
  set nerr = 1
end

echo "time_points = $&n"
rusage accept
rusage totiter
rusage time
if $nerr > 0
  echo "case3: error: a figure above failed; do not use this run"
  quit 1
end
quit 0
.endc
.end
