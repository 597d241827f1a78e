#!/bin/bash
# bias_scan.sh -- how adiode_n's comparator moves with its bias current: the cmp bench (benches/cmp.sp,
# standalone) on an extracted adiode_n whose bias resistor devices MR1-MR3 (W 0.42 um) are set to
# each length given, at tt 27 C and ss -40 C, VRECT 3.7 V; one ngspice thread a run, all at once.
#   bash benches/bias_scan.sh EXTRACTED_NETLIST DRAWN_L "L1 L2 ..."
# flip_ctrl.spice must stand beside EXTRACTED_NETLIST (the cmp bench runs adiode_n with flip_ctrl).
#   e.g. bash benches/bias_scan.sh build/signoff/rectifier/netlists/adiode_n.spice 20 "10 20"
# Prints trip_off_n_mv, delay_n_ns and iq_n_en_ua of each run; folders in build/bias_scan/PROC_lL.
# spec/sizer.toml ([comparator]) holds the exponents read off its run on the extracted adiode_n of the
# clean-clone CI of commit cc7637a (drawn L 18 um, lengths "9 18"); a run at 36 um found no model (the
# kit's bins end at L 20 um).
set -euo pipefail
net=$(realpath "$1"); drawn=$2; lengths=$3
fc=$(dirname "$net")/flip_ctrl.spice
[ -f "$fc" ] || { echo "bias_scan: $fc not found beside $net" >&2; exit 1; }
root=$(cd "$(dirname "$0")/.." && pwd)
for pt in "tt 27" "ss -40"; do
  set -- $pt; proc=$1; temp=$2
  for l in $lengths; do
    d=$root/build/bias_scan/${proc}_l$l
    rm -rf "$d"; mkdir -p "$d/build/netlist" "$d/benches"
    cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$d/benches/.spiceinit"
    sed -E "s/ w=0.42 l=${drawn}\$/ w=0.42 l=$l/" "$net" > "$d/build/netlist/adiode_n.spice"
    cp "$fc" "$d/build/netlist/flip_ctrl.spice"
    [ "$(grep -c " w=0.42 l=$l\$" "$d/build/netlist/adiode_n.spice")" -ge 3 ] || { echo "bias_scan: MR1-MR3 (w=0.42 l=$drawn) not found in $net" >&2; exit 1; }
    sed -e "s#combined/sky130.lib.spice tt#combined/sky130.lib.spice $proc#" -e "/^.param vdd=3.7/a .temp $temp" \
      "$root/benches/cmp.sp" > "$d/benches/cmp.sp"
    (cd "$d/benches" && OMP_NUM_THREADS=1 ngspice -b cmp.sp > run.log 2>&1 || echo "bias_scan: $proc L $l: ngspice failed" >&2) &
  done
done
wait
for d in "$root"/build/bias_scan/*_l*; do
  echo "$(basename "$d"): $(grep -hE '^(trip_off_n_mv|delay_n_ns|iq_n_en_ua) = ' "$d/benches/run.log" | tr '\n' ' ')"
done
