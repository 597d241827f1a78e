#!/bin/bash
# case3 review run in its own folder
#   bash benches/review/case3_halfwave.sh RUNDIR CORNER TEMP NETLIST [DAMPER]
# NETLIST is adiode_n's netlist, and flip_ctrl.spice must sit in the same folder. DAMPER, if given,
# is the pin-B damper's netlist (for example build/extracted/damper.spice), which is then placed from
# B to VSS. Without it B has no damper. Set CASE3_OPTIONS to the body of one .option line (for
# example "method=gear reltol=1e-4 trtol=1 chgtol=1e-15"), or leave it unset for ngspice's defaults.
# The exit status is ngspice's (1 if a figure failed).
set -euo pipefail
[ $# -eq 4 ] || [ $# -eq 5 ] || { echo "usage: case3_halfwave.sh RUNDIR CORNER TEMP NETLIST [DAMPER]" >&2; exit 1; }
run=$1; corner=$2; temp=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech
src=$root/build/source/transducer.spice

# check the inputs
[ -f "$4" ] || { echo "case3: error: $4 missing" >&2; exit 1; }
net=$(realpath "$4")
ctrl=$(dirname "$net")/flip_ctrl.spice
[ -f "$ctrl" ] || { echo "case3: error: $ctrl missing (it must sit beside $net)" >&2; exit 1; }
[ -f "$src" ] || { echo "case3: error: $src missing (make source)" >&2; exit 1; }
damper=
if [ $# -eq 5 ]; then
  [ -f "$5" ] || { echo "case3: error: $5 missing" >&2; exit 1; }
  damper=$(realpath "$5")
fi
init=$pdk/ngspice/spinit
[ -f "$init" ] || init=$pdk/combined/spinit

# build the run folder
mkdir -p "$run"; cd "$run"
cp "$net" cell.spice
cp "$ctrl" flip_ctrl.spice
cp "$src" transducer.spice
cp "$init" .spiceinit
cp "$root/benches/review/case3_halfwave.sp" case3_halfwave.sp
printf '.lib %s/combined/sky130.lib.spice %s\n.temp %s\n' "$pdk" "$corner" "$temp" > corner.sp
if [ -n "${CASE3_OPTIONS:-}" ]; then printf '.option %s\n' "$CASE3_OPTIONS" >> corner.sp; fi

# place the damper on B, or leave pin_b.sp without one
rm -f damper.spice
if [ -n "$damper" ]; then
  cp "$damper" damper.spice
  printf '* pin-B damper\n.include damper.spice\nxdmp b 0 damper\n' > pin_b.sp
else
  printf '* no pin-B damper\n' > pin_b.sp
fi
echo "case3: run $run, $corner $temp C, options: ${CASE3_OPTIONS:-ngspice defaults}, damper: ${damper:-none}"

# run ngspice on one thread
rc=0
OMP_NUM_THREADS=1 /usr/bin/time -o time.txt -f '%U %S %e' ngspice -b case3_halfwave.sp > run.log 2>&1 || rc=$?
read -r user sys wall < <(tail -1 time.txt)

# print the figures
echo "case3: cell $net, ngspice exit $rc"
grep -E '^[a-z_0-9]+ = |^case3: error|Accepted timepoints|Total iterations|Total analysis time' run.log || true
echo "cpu_s = $(awk -v u="$user" -v s="$sys" 'BEGIN{print u+s}') (user $user, sys $sys; wall $wall s)"
exit $rc
