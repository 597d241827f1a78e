* case2_passive_start.sp -- timflip review deck, case 2: cold start from an empty store, no control
*
* README: review deck on ideal elements (ideal current source, ideal L, C, R); it signs off nothing.
*   Needs the source subcircuit of the reference case (make source: build/source/transducer.spice).
*   Run from one run folder holding corner.sp (corner, temperature, load), e.g.:
*     mkdir -p build/review/case2_ss_m40_160k && cd build/review/case2_ss_m40_160k
*     printf '.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp -40\n.param rload=160k\n' > corner.sp
*     OMP_NUM_THREADS=1 ngspice -b ../../../benches/review/case2_passive_start.sp > run.log
*   rload=1e15 stands for open load (store only).
*   Prints per-cycle mean VRECT (cycle k = [5(k-1), 5k] ms), the first cycle whose mean changed by
*   < 1 % of itself against the previous cycle, VRECT at the end and its per-cycle change.
*   Length: 80 cycles of 200 Hz (400 ms), fixed by count; it runs past the 1 % cycle to show the tail.
*
* Circuit: all nodes at 0 V (operating point with every source at 0), no control running: the four
*   pass devices sit with gates off (PMOS gate = source = well = VRECT, NMOS gate = source = body = VSS),
*   so only their drain junctions (and any subthreshold channel current) conduct: a passive bridge.
*   D1 = PMOS B -> VRECT, SW1 = PMOS A -> VRECT: W 1000 um L 0.5 um nf 100.
*   D2 = NMOS B -> VSS,   SW2 = NMOS A -> VSS:   W 300 um L 0.5 um nf 30.
*   ad/as/pd/ps by the xschem sky130 symbol formulas (0.29 um diffusion); drain = pin side.
* Source: the reference case's transducer subcircuit (timflip.source from spec/reference.toml: Ip
*   70 uA sine at 200 Hz, Cp 25 nF, Rp 1 MOhm, L 390 uH with R_L 5 Ohm to pin B, C_pin 2 pF on each
*   pin). Store 1 uF, load rload.

.include corner.sp

.param wp=1000 nfp=100 wn=300 nfn=30

.include ../../source/transducer.spice
Xsrc a b 0 transducer
Cst  vrect 0 1u
Rld  vrect 0 {rload}

XD1  b vrect vrect vrect sky130_fd_pr__pfet_g5v0d10v5 W={wp} L=0.5 nf={nfp}
+ ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)}
XSW1 a vrect vrect vrect sky130_fd_pr__pfet_g5v0d10v5 W={wp} L=0.5 nf={nfp}
+ ad={int((nfp+1)/2)*wp/nfp*0.29} as={int((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*int((nfp+1)/2)*(wp/nfp+0.29)} ps={2*int((nfp+2)/2)*(wp/nfp+0.29)}
XD2  b 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wn} L=0.5 nf={nfn}
+ ad={int((nfn+1)/2)*wn/nfn*0.29} as={int((nfn+2)/2)*wn/nfn*0.29}
+ pd={2*int((nfn+1)/2)*(wn/nfn+0.29)} ps={2*int((nfn+2)/2)*(wn/nfn+0.29)}
XSW2 a 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={wn} L=0.5 nf={nfn}
+ ad={int((nfn+1)/2)*wn/nfn*0.29} as={int((nfn+2)/2)*wn/nfn*0.29}
+ pd={2*int((nfn+1)/2)*(wn/nfn+0.29)} ps={2*int((nfn+2)/2)*(wn/nfn+0.29)}

.control
set num_threads=1
save v(vrect) v(b) v(a)
set ncyc = 80
tran 10u 400m 0 10u
* per-cycle mean of VRECT and the pin swing in the last cycle
set vprev = 0
set kset = 0
let k = 1
while k <= $ncyc
  let t1 = (k-1)*5m
  let t2 = k*5m
  set t1s = "$&t1"
  set t2s = "$&t2"
  meas tran vk avg v(vrect) from=$t1s to=$t2s
  let dv = vk - $vprev
  let rel = abs(dv)/vk
  echo "cycle = $&k vrect_mean_v = $&vk dv_v = $&dv"
  if $kset = 0
    if k > 1
      if rel < 0.01
        set kset = "$&k"
        set vset = "$&vk"
      end
    end
  end
  set vpprev = "$vprev"
  set vprev = "$&vk"
  let k = k + 1
end
meas tran vend find v(vrect) at=400m
meas tran bmax max v(b) from=395m to=400m
meas tran bmin min v(b) from=395m to=400m
meas tran amax max v(a) from=395m to=400m
meas tran amin min v(a) from=395m to=400m
let dlast = $vprev - $vpprev
let slope = dlast/5m
echo "case2 vrect_end_v = $&vend vrect_mean_last_cycle_v = $vprev dv_last_cycle_v = $&dlast slope_v_per_s = $&slope"
echo "case2 settled_1pct_cycle = $kset (0 = not settled in $ncyc cycles) vrect_mean_there_v = $vset"
echo "case2 last cycle: v(b) $&bmin .. $&bmax V, v(a) $&amin .. $&amax V"
rusage time
quit
.endc
.end
