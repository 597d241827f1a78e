* case4_fen_ramp.sp -- adiode_n in flip mode: gate edges while B ramps slowly through the trip points
*
* Extracted adiode_n alone (cell.spice beside the deck, the kit's .lib line and .temp in corner.sp),
* EN high from 1 us, FEN high, FON, HON and HOFF low: gf follows the comparator. B ramps from 0 to
* -40 mV and back at 0.1 mV/us. Prints gf_rises, the rising edges of gf through VRECT/2 after the
* bias has started, and the run's time points; a gate that dithers at the trip point counts more
* than one. Set vdd below (3.7 or 5.0).
.include corner.sp
.include cell.spice
.param vdd=3.7
Vdd   VRECT 0 {vdd}
Ven   EN    0 PWL(0 0 1u 0 1.01u {vdd})
Vfen  FEN   0 {vdd}
Vfon  FON   0 0
Vhon  HON   0 0
Vhoff HOFF  0 0
Vb    B     0 PWL(0 0 60u 0 460u -0.04 860u 0)
xdut  B EN FEN FON HON HOFF ON VRECT 0 adiode_n
.control
set num_threads=1
option method=gear reltol=1e-4 trtol=1
tran 10n 860u 0 0.2u
let vr = v(vrect)[0]
let g = (v(xdut.gf) gt vr/2) * (time gt 50u)
let n1 = length(time) - 1
let n2 = length(time) - 2
let r = g[1,n1] * (1 - g[0,n2])
let nr = floor(mean(r)*length(r) + 0.5)
let npts = length(time)
echo "gf_rises = $&nr"
echo "time_points = $&npts"
quit
.endc
.end
