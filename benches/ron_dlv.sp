* ron_dlv.sp -- on-resistance of adiode_n's delivery segment MPD by a DC sweep (hand check of i_rel_n_ua)
*
* MPD as drawn (nfet_g5v0d10v5 W 0.61 um L 0.5 um, xschem/adiode_n.sch; the sizer's width), gate at
* VRECT 3.7 V, source on B below VSS as in a delivery: B swept 0 to -30 mV, the channel current read
* from the drain source. Prints ron_15mv_ohm (at B = -15 mV, about the release point at tt) and
* i_hand_ua = |release point| / Ron for the release point vrel set in .control (mV, negative; the
* cmp bench's offset_n_mv at tt 3.7 V in the sign-off run named in doc/design_review.rst).
* Run from a run folder with the kit's spinit as .spiceinit:
*   ngspice -b ../../benches/ron_dlv.sp
* The hand figure against the cmp bench's i_rel_n_ua at tt 3.7 V is in doc/design_review.rst (row C1).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param w=0.61

Vg  g 0 3.7
Vd  d 0 0
Vb  b 0 0
XMPD d g b 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={w} nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} nrd={0.29/w} nrs={0.29/w} sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
dc vb 0 -0.03 -0.0005
let id = -i(vd)
let r = -v(b)/id
meas dc ron find r when v(b)=-0.015
if abs(ron) > 1e98 | ron <= 0
  echo "ron: error: no Ron at B = -15 mV"
  quit 1
end
echo "ron_15mv_ohm = $&ron"
let vrel = -14.94
let ih = abs(vrel)*1e-3/ron*1e6
echo "i_hand_ua = $&ih"
quit 0
.endc
.end
