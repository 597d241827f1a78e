* flip.sp -- timflip model study: the series-flip rectifier on ideal elements, one run
*
* README: study deck on ideal elements; it signs off nothing. Run from a run folder holding
*   params.sp (.param lines: fp rsw rd tdead tblank tminf tmind kc eta0 vstart cstore ncyc;
*   .csparam lines: fp ncyc vstart cstore tblank)
*   and store.sp (what holds node vrect), both written by timflip.study, with the source subcircuit
*   at build/source/transducer.spice (make source):
*     cd build/study/RUN && OMP_NUM_THREADS=1 ngspice -b ../../../benches/study/flip.sp
*   store.sp is either a source at vk (VRECT held: the sweep's definition, architecture 6) or a
*   store capacitor with a resistive load, started at vstart.
* Start: as if an N -> P flip had just ended: state P, Cp and pin B at eta0*vstart, pin A at 0 V,
*   source phase 0 (its current starts the positive half cycle).
* Cycle k is measured over [k - 0.75, k + 0.25] periods, so that it holds one P -> N and one
*   N -> P flip; the run lasts ncyc + 0.5 periods (the last N -> P flip's ring has room).
* Prints (name = value), for each cycle k: e_in_nj (energy into store and load), p_uw (that over
*   the period), vrect_v (mean VRECT), de_store_nj (change of the store capacitor's energy; 0 when
*   VRECT is held). For the last cycle: eta_pn and eta_np (|V_Cp just after| / |V_Cp just before|
*   each flip), eta_f (the worse), n_state, n_flip, n_dlv (state changes, flips, deliveries),
*   flip_pn_us, flip_np_us, and the ring after each flip: ring_np_over_v (highest B over VRECT
*   within tblank after the N -> P flip) with ring_np_us (how long the ring alone reaches past
*   VRECT: see the measure's comment; 0 when it never does), ring_pn_under_v (lowest B under 0 V
*   after the P -> N flip) with ring_pn_us. A figure that cannot be measured is not printed.

.include params.sp
.include flip_core.sp
.include store.sp
Vam vr vrect 0
.ic v(xsrc.t)={eta0*vstart} v(b)={eta0*vstart} v(a)=0

.control
set num_threads=1
save v(b) v(a) v(xsrc.t) v(vrect) i(vam) v(pa) v(flp1a) v(flp2a) v(dlv1a) v(dlv2a)
let per = 1/fp
let tstop = (ncyc + 0.5)*per
tran 100n $&tstop 0 1u uic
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
* level changes of each 0/1 trace over the last cycle
let tw = time
let n = length(tw)
let w1 = (tw[1,n-1] ge ta) * (tw[1,n-1] le tb)
let npa = (v(pa) gt 0.5)
let nf1 = (v(flp1a) gt 0.5)
let nf2 = (v(flp2a) gt 0.5)
let nd1 = (v(dlv1a) gt 0.5)
let nd2 = (v(dlv2a) gt 0.5)
let n_state = mean(abs(npa[1,n-1] - npa[0,n-2])*w1)*(n-1)
let n_flip = mean((((nf1[1,n-1] - nf1[0,n-2]) gt 0) + ((nf2[1,n-1] - nf2[0,n-2]) gt 0))*w1)*(n-1)
let n_dlv = mean((((nd1[1,n-1] - nd1[0,n-2]) gt 0) + ((nd2[1,n-1] - nd2[0,n-2]) gt 0))*w1)*(n-1)
echo "n_state = $&n_state"
echo "n_flip = $&n_flip"
echo "n_dlv = $&n_dlv"
* each flip of the last cycle: V_Cp at its start and end (a failed meas leaves the value -1)
let vcp = v(xsrc.t) - v(a)
let tpns = -1
let tpne = -1
let tnps = -1
let tnpe = -1
meas tran tpns when v(flp1a)=0.5 rise=1 from=$&ta to=$&tb
meas tran tpne when v(flp1a)=0.5 fall=1 from=$&ta to=$&tstop
meas tran tnps when v(flp2a)=0.5 rise=1 from=$&ta to=$&tb
meas tran tnpe when v(flp2a)=0.5 fall=1 from=$&ta to=$&tstop
if tpns > 0
  if tpne > tpns
    meas tran vpn0 find vcp at=$&tpns
    meas tran vpn1 find vcp at=$&tpne
    let eta_pn = abs(vpn1/vpn0)
    let flip_pn_us = (tpne - tpns)*1e6
    echo "eta_pn = $&eta_pn"
    echo "flip_pn_us = $&flip_pn_us"
  end
end
if tnps > 0
  if tnpe > tnps
    meas tran vnp0 find vcp at=$&tnps
    meas tran vnp1 find vcp at=$&tnpe
    let eta_np = abs(vnp1/vnp0)
    let flip_np_us = (tnpe - tnps)*1e6
    echo "eta_np = $&eta_np"
    echo "flip_np_us = $&flip_np_us"
  end
end
if tpne > tpns
  if tnpe > tnps
    if tpns > 0
      if tnps > 0
        let eta_f = eta_pn
        if eta_np < eta_pn
          let eta_f = eta_np
        end
        echo "eta_f = $&eta_f"
      end
    end
  end
end
* the ring after each flip: the highest (lowest) B past the opposite rail within tblank of the
* flip's end, and how long the ring alone reaches past it: the last time B - V(t) (pin B less the
* transducer's own node, which moves with the source) crosses the rail's distance from V(t) at the
* flip's end, before the next delivery (or 1 ms, or the run's end)
let rr = v(b) - v(xsrc.t)
if tnpe > 0
  let tnpb = tnpe + tblank
  let tnpr = tnpe + 1m
  if tnpr > tstop
    let tnpr = tstop
  end
  if tnpb > tnpr
    let tnpb = tnpr
  end
  meas tran tnpr when v(dlv1a)=0.5 rise=1 from=$&tnpe to=$&tnpr
  meas tran bhi max v(b) from=$&tnpe to=$&tnpb
  meas tran vrnp find v(vrect) at=$&tnpe
  meas tran vtnp find v(xsrc.t) at=$&tnpe
  let ring_np_over_v = bhi - vrnp
  echo "ring_np_over_v = $&ring_np_over_v"
  let lnp = vrnp - vtnp
  meas tran rrhi max rr from=$&tnpe to=$&tnpr
  let ring_np_us = 0
  if rrhi > lnp
    meas tran tnpx when rr=$&lnp fall=LAST from=$&tnpe to=$&tnpr
    let ring_np_us = (tnpx - tnpe)*1e6
  end
  echo "ring_np_us = $&ring_np_us"
end
if tpne > 0
  let tpnb = tpne + tblank
  let tpnr = tpne + 1m
  if tpnr > tstop
    let tpnr = tstop
  end
  if tpnb > tpnr
    let tpnb = tpnr
  end
  meas tran tpnr when v(dlv2a)=0.5 rise=1 from=$&tpne to=$&tpnr
  meas tran blo min v(b) from=$&tpne to=$&tpnb
  meas tran vtpn find v(xsrc.t) at=$&tpne
  let ring_pn_under_v = -blo
  echo "ring_pn_under_v = $&ring_pn_under_v"
  let lpn = -vtpn
  meas tran rrlo min rr from=$&tpne to=$&tpnr
  let ring_pn_us = 0
  if rrlo < lpn
    meas tran tpnx when rr=$&lpn rise=LAST from=$&tpne to=$&tpnr
    let ring_pn_us = (tpnx - tpne)*1e6
  end
  echo "ring_pn_us = $&ring_pn_us"
end
rusage time
quit
.endc
.end
