* fb.sp -- timflip model study: the active full bridge on ideal elements, one run
*
* README: study deck on ideal elements; it signs off nothing. Run from a run folder holding
*   params.sp (.param and .csparam lines: fp rd tmind tblank kc vstart cstore ncyc) and store.sp
*   (what holds node vrect), both written by timflip.study, with the source subcircuit at
*   build/source/transducer.spice (make source):
*     cd build/study/RUN && OMP_NUM_THREADS=1 ngspice -b ../../../benches/study/fb.sp
*   store.sp is either a source at vk (VRECT held) or a store capacitor with a resistive load,
*   started at vstart.
* Start: the operating point with the source at 0 A (Cp at 0 V, source phase 0).
* Cycle k is measured over [k - 0.75, k + 0.25] periods; the run lasts ncyc + 0.25 periods.
* Prints (name = value), for each cycle k: e_in_nj (energy into store and load), p_uw (that over
*   the period), vrect_v (mean VRECT), de_store_nj (change of the store capacitor's energy; 0 when
*   VRECT is held). For the last cycle: n_on (turn-ons of the four diodes; 4 when each conducted
*   once).

.include params.sp
.include fb_core.sp
.include store.sp
Vam vr vrect 0

.control
set num_threads=1
save v(vrect) i(vam) v(gd1) v(gd2) v(gd3) v(gd4)
let per = 1/fp
let tstop = (ncyc + 0.25)*per
tran 100n $&tstop 0 1u
let pin = v(vrect)*i(vam)
let k = 1
while k <= ncyc
  let ta = (k - 0.75)*per
  let tb = (k + 0.25)*per
  meas tran ek integ pin from=$&ta to=$&tb
  meas tran vmk avg v(vrect) from=$&ta to=$&tb
  meas tran v0k find v(vrect) at=$&ta
  meas tran v1k find v(vrect) at=$&tb
  let e_in_nj = ek*1e9
  let p_uw = ek/per*1e6
  let de_store_nj = 0.5*cstore*(v1k*v1k - v0k*v0k)*1e9
  echo "cycle = $&k e_in_nj = $&e_in_nj p_uw = $&p_uw vrect_v = $&vmk de_store_nj = $&de_store_nj"
  let k = k + 1
end
let ta = (ncyc - 0.75)*per
let tb = (ncyc + 0.25)*per
let tw = time
let n = length(tw)
let w1 = (tw[1,n-1] ge ta) * (tw[1,n-1] le tb)
let g1 = (v(gd1) gt 0.5)
let g2 = (v(gd2) gt 0.5)
let g3 = (v(gd3) gt 0.5)
let g4 = (v(gd4) gt 0.5)
let ons = ((g1[1,n-1] - g1[0,n-2]) gt 0) + ((g2[1,n-1] - g2[0,n-2]) gt 0)
let ons = ons + ((g3[1,n-1] - g3[0,n-2]) gt 0) + ((g4[1,n-1] - g4[0,n-2]) gt 0)
let n_on = mean(ons*w1)*(n-1)
echo "n_on = $&n_on"
rusage time
quit
.endc
.end
