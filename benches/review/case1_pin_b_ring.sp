* case1_pin_b_ring.sp -- timflip review deck, case 1: pin B ring after an N-to-P flip, D1 body-diode clamp
*
* README: review deck on ideal elements (ideal VRECT source, ideal switch for D2, linear resistors for
*   the on-resistances); it signs off nothing. Run from one run folder holding corner.sp, e.g.:
*     mkdir -p build/review/case1_tt27 && cd build/review/case1_tt27
*     printf '.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n' > corner.sp
*     OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/case1_pin_b_ring.sp > run.log
*   Prints `name = value` lines: per release delay (0 and 100 ns after the zero of I(L)) at VRECT 5.2 V,
*   then the largest VRECT with max v(B) <= 5.5 V by bisection (fixed 12 steps, 4.0 to 5.5 V).
*
* Sign convention:
*   T = transducer terminal on the L side, A = pin A. v(Cp) = v(T) - v(A).
*   State N ends with SW1 on (A = VRECT) and D2 on (B = 0): at DC T = B = 0, so v(Cp) = -VRECT (the
*   operating point holds this; no uic). The N-to-P flip starts when A goes VRECT -> 0 (SW1 off, SW2 on,
*   one 10 ns ramp, same on-resistance rsw for both), at t = 10 ns.
*   I(L) = l1#branch, positive from T to B. During the flip it is negative (current flows VSS -> D2 -> B
*   -> L -> T); its first rising zero is the end of the flip (t0), v(T) there = +eta_F * VRECT.
*   After t0 I(L) > 0 charges B; D2 (ideal switch S1) opens at toff = t0 + tdel.
* Loop: R_L 5 Ohm + rsw (SW2) + rsw (D2) = rloop; rloop 40.09 Ohm gives eta_F 0.600 for the linear
*   loop with L 390 uH, Cp 25 nF (model 3's 40.6 Ohm omits the damped-frequency correction). eta_F printed.
* Ip (70 uA peak) left out: the flip follows the end of delivery, near Ip's zero, so over the 10 us flip
*   and the first ring cycles Ip moves v(Cp) by < 1 mV; over the whole 100 us window (Ip rising from 0)
*   by about 20 mV, not modelled.
* D1: pfet_g5v0d10v5 W 1000 um L 0.5 um nf 100, d = B, g = s = b = VRECT (off); its drain-well junction
*   clamps B. ad/as/pd/ps by the xschem sky130 symbol formulas (0.29 um diffusion), so the junction is
*   modelled (the subcircuit's defaults are 0, i.e. no diode).
* C_pin 2 pF B to VSS. D2's own junction capacitance is not modelled (ideal switch); pin A's C_pin not needed.

.include corner.sp

.param vrect=5.2 rloop=40.09 rsw={(rloop-5)/2} toff=1 wp=1000 nfp=100

Vrect vrect 0 {vrect}
Va   aint 0 PWL(0 {vrect} 10n {vrect} 20n 0)
Rsw2 aint a {rsw}
Cp   t a 25n
L1   t x 390u
RL   x b 5
Cpin b 0 2p
* D2: ideal switch B to VSS, closed until toff
S1   b 0 ctl 0 swd2
.model swd2 sw vt=0.5 vh=0 ron={rsw} roff=1e12
Vctl ctl 0 PWL(0 1 {toff} 1 {toff+1n} 0)
* D1: PMOS pass B to VRECT, gate at its source, well at VRECT
XD1 b vrect vrect vrect sky130_fd_pr__pfet_g5v0d10v5 W={wp} L=0.5 nf={nfp}
+ ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)}

.control
* scalars that must outlive a plot are kept as control variables (set), vectors die with destroy all
set num_threads=1
save v(b) v(t) v(a) l1#branch vrect#branch
set vth = 5.5
set tw = 100e-6
* ---- pass 1: flip with D2 closed (toff far away), zero of I(L) and eta_F at VRECT 5.2 V
alterparam toff=1
alterparam vrect=5.2
reset
tran 1n 14u 0 2n
meas tran t0 when l1#branch=0 rise=1 td=1u
meas tran vt0 find v(t) at=t0
meas tran va0 find v(a) at=t0
meas tran ilpk min l1#branch
let eta = (vt0 - va0)/5.2
set t0v = "$&t0"
echo "case1 flip: t0_s = $&t0  eta_f = $&eta  il_peak_a = $&ilpk  (VRECT 5.2 V)"
destroy all
* ---- pass 2: release at t0 + tdel, VRECT 5.2 V
foreach tdel 0 100e-9
  let toffv = $t0v + $tdel
  set toffs = "$&toffv"
  let tendv = toffv + $tw
  set tends = "$&tendv"
  alterparam toff=$toffs
  alterparam vrect=5.2
  reset
  tran 1n $tends 0 2n
  meas tran il_rel find l1#branch at=$toffs
  meas tran vbmax max v(b) from=$toffs to=$tends
  meas tran id1max max vrect#branch from=$toffs to=$tends
  let ab = v(b) gt $vth
  meas tran tabove integ ab from=$toffs to=$tends
  let nab = length(ab)
  let dab = ab[1,nab-1] - ab[0,nab-2]
  let nexc = mean(dab gt 0.5)*(nab-1)
  meas tran t_first when v(b)=$vth rise=1 td=$toffs
  meas tran t_firstend when v(b)=$vth fall=1 td=$toffs
  let tfirst = t_firstend - t_first
  let tl = tendv - 10e-6
  set tls = "$&tl"
  meas tran vblast max v(b) from=$tls to=$tends
  echo "case1 tdel_s = $tdel VRECT_V = 5.2: il_release_a = $&il_rel vb_max_v = $&vbmax t_above_5v5_total_s = $&tabove t_above_5v5_first_s = $&tfirst n_excursions_above_5v5 = $&nexc i_d1_peak_a = $&id1max vb_max_last10us_v = $&vblast"
  destroy all
end
* ---- pass 3: largest VRECT with max v(B) <= 5.5 V, bisection, 12 steps on [4.0, 5.5] V
foreach tdel 0 100e-9
  set lo = 4.0
  set hi = 5.5
  let toffv = $t0v + $tdel
  set toffs = "$&toffv"
  let tendv = toffv + $tw
  set tends = "$&tendv"
  set vbatlo = 0
  set vbathi = 0
  repeat 12
    let mid = ($lo + $hi)/2
    set mids = "$&mid"
    alterparam toff=$toffs
    alterparam vrect=$mids
    reset
    tran 1n $tends 0 2n
    meas tran vbm max v(b) from=$toffs to=$tends
    if vbm > $vth
      set hi = "$mids"
      set vbathi = "$&vbm"
    else
      set lo = "$mids"
      set vbatlo = "$&vbm"
    end
    destroy all
  end
  echo "case1 tdel_s = $tdel: vrect_max_safe_v = $lo (vb_max_v = $vbatlo there; $hi V gives $vbathi V)"
end
quit
.endc
.end
