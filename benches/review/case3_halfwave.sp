* case3 review: adiode_n as the half-wave low diode
*
* Runs three cycles of the reference transducer at VRECT 3.7 V with adiode_n under flip_ctrl's half N
* as the low diode and D1's body diode as the high one. Per delivery it prints the rising edges of the
* delivery gate xdut.gd, the rising edges of the comparator's ON and the lowest B. A figure that
* cannot be had ends the run with a "case3: error:" line and quit 1.
* Run it with benches/review/case3_halfwave.sh RUNDIR CORNER TEMP NETLIST [DAMPER], which builds the
* run folder (corner.sp, cell.spice, flip_ctrl.spice, transducer.spice, pin_b.sp, .spiceinit and, with
* DAMPER, damper.spice) and runs ngspice in it.

.include corner.sp
.include cell.spice
.include flip_ctrl.spice
.include transducer.spice

* The script writes pin_b.sp, which places the damper `xdmp b 0 damper` when DAMPER is given and
* is only a comment otherwise, because ngspice has no conditional include.
.include pin_b.sp

.param vrect=3.7 wp=1000 nfp=100

* supply and logic
Vrect vrect 0 {vrect}
Ven   en    0 PWL(0 0 5u 0 5.01u {vrect})
Vfen  fen   0 0
Vfon  fon   0 0

* Raise ARM_N at 1 ms, after the bias has started: ON pulses high for about 1 us as the bias starts
* with EN, which an armed flip_ctrl would take as a turn-on. Pull ARM_N low for 50 us at 7 and 12 ms,
* in the positive half cycles while the cell is idle, to re-arm half N once a cycle.
Varm  arm   0 PWL(0 0 1m 0 1.00001m {vrect} 7m {vrect} 7.00001m 0 7.05m 0 7.05001m {vrect}
+ 12m {vrect} 12.00001m 0 12.05m 0 12.05001m {vrect})

* source, low diode and its rule, half P idle
Xsrc  0 b 0 transducer
xdut  b en fen fon hon hoff on vrect 0 adiode_n
xfc   on arm hon hoff 0 0 hon_p hoff_p vrect 0 flip_ctrl

* The high diode is D1's drain junction to its n-well. The channel is held off but not cut, so its
* subthreshold current is included. Areas and perimeters follow the xschem sky130 symbol.
XD1   b vrect vrect vrect sky130_fd_pr__pfet_g5v0d10v5 W={wp} L=0.5 nf={nfp}
+ ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)}

.control
set num_threads=1
set nerr = 0
set f = 200
set kmax = 5000
save v(b) v(on) v(vrect) v(xdut.gd) v(hon) v(hoff)
echo "case3: transient 0 to 15 ms, max step 2 us"
tran 2u 15m 0 2u

* check the run reached 15 ms
let n = length(time)
let tlast = time[n-1]
if tlast < 15m*(1-1e-9)
  echo "case3: error: transient stopped at $&tlast s of 15 ms"
  quit 1
end
echo "case3: transient done, $&n time points"
let vr = v(vrect)[0]
let vh = vr/2
set vhs = "$&vh"
echo "vrect_v = $&vr"

* mark rising edges through VRECT/2
* An edge is a pair of accepted points with the earlier at or below VRECT/2 and the later above. A
* toggle faster than the step the tolerances allow is not in the waveform, so the counts depend on
* the integration options and the 2 us step limit.
let ti = time[1,n-1]
let gdhi = v(xdut.gd) gt vh
let gdrise = (gdhi[1,n-1] - gdhi[0,n-2]) gt 0.5
let onhi = v(on) gt vh
let onrise = (onhi[1,n-1] - onhi[0,n-2]) gt 0.5
let gdtot = floor(mean(gdrise)*(n-1) + 0.5)
let ontot = floor(mean(onrise)*(n-1) + 0.5)
echo "gd_edges_total = $&gdtot"
echo "on_edges_total = $&ontot"

* Window k runs from (k-0.12)/f to (k+0.1)/f, or to the run's end. Its end lies past Ip's zero
* because the cell conducts until the current in L turns (66 us after the zero at tt 27 C).
let k = 1
let counts = vector(2)
while k <= 3
  let t1 = (k-0.12)/$f
  let t2 = (k+0.1)/$f
  if t2 > tlast
    let t2 = tlast
  end
  set t1s = "$&t1"
  set t2s = "$&t2"

  * check B first falls through VSS between t1 and Ip's zero
  let tb0 = -1
  let tbs = (k-0.5)/$f
  let tz = k/$f
  meas tran tb0 when v(b)=0 fall=1 td=$&tbs
  if tb0 < 0
    echo "case3: error: window $&k: B never falls below 0 V after $&tbs s"
    set nerr = 1
  else
    if tb0 < t1 | tb0 > tz
      echo "case3: error: window $&k: B first below 0 V at $&tb0 s, not inside [$&t1, $&tz] s"
      set nerr = 1
    end
  end
  echo "t_b_below0_s_w$&k = $&tb0"

  * check half N is armed and idle at t1
  * A delivery that starts before t1 would count no edge, and one with HOFF high runs on the body
  * diode, so either makes the window's counts meaningless.
  foreach node hoff xdut.gd on
    let lv = 1e99
    meas tran lv find v($node) at=$t1s
    if lv > 1e98
      echo "case3: error: window $&k: v($node) at $&t1 s could not be read"
      set nerr = 1
    else
      if lv > vh
        echo "case3: error: window $&k: $node high at $&t1 s ($&lv V)"
        set nerr = 1
      end
    end
  end

  * count edges in (t1, t2] from the vectors
  let inw = (ti gt t1) & (ti le t2)
  let counts[0] = floor(mean(gdrise & inw)*(n-1) + 0.5)
  let counts[1] = floor(mean(onrise & inw)*(n-1) + 0.5)

  * count them again by meas, rise=1, 2, ... until it fails or passes t2
  let idx = 0
  foreach node xdut.gd on
    let j = 0
    let going = 1
    while going
      let jn = j + 1
      if jn > $kmax
        echo "case3: error: over $kmax edges of $node in window $&k by meas: raise kmax"
        quit 1
      end
      set js = "$&jn"
      let tj = -1
      meas tran tj when v($node)=$vhs rise=$js td=$t1s
      if tj < 0
        let going = 0
      else
        if tj > t2
          let going = 0
        else
          let j = jn
        end
      end
    end
    let cv = counts[idx]
    if abs(j - cv) > 0.5
      echo "case3: error: window $&k: rising edges of $node disagree, $&cv from the vectors, $&j by meas"
      set nerr = 1
    end
    let idx = idx + 1
  end

  * find the lowest B
  let bmin = 1e99
  meas tran bmin min v(b) from=$t1s to=$t2s
  if bmin > 1e98
    echo "case3: error: min v(b) in window $&k failed"
    set nerr = 1
  end
  let bmv = bmin*1000
  let gdk = counts[0]
  let onk = counts[1]
  echo "gd_edges_w$&k = $&gdk"
  echo "on_edges_w$&k = $&onk"
  echo "b_min_mv_w$&k = $&bmv"

  * count delivery 1 over the review's own window too
  if k = 1
    let inr = (ti gt t1) & (ti le 5.0m)
    let er = floor(mean(gdrise & inr)*(n-1) + 0.5)
    echo "gd_edges_to_5ms = $&er"
  end
  let k = k + 1
end

* check delivery 1 ended inside window 1
let gd55 = 1e99
meas tran gd55 find v(xdut.gd) at=5.5m
if gd55 > 1e98
  echo "case3: error: v(xdut.gd) at 5.5 ms could not be read"
  set nerr = 1
else
  if gd55 > vh
    echo "case3: error: gd still high at 5.5 ms ($&gd55 V): the delivery did not end inside window 1"
    set nerr = 1
  end
end
let tgdf = -1
meas tran tgdf when v(xdut.gd)=$vhs fall=1 td=4.4m
if tgdf < 0
  echo "case3: error: gd never falls after 4.4 ms"
  set nerr = 1
end
echo "t_gd_fall_s = $&tgdf"

* report the run's cost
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
