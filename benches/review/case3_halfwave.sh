#!/bin/bash
# case3_halfwave.sh -- one run of benches/review/case3_halfwave.sp in its own run folder.
#   bash benches/review/case3_halfwave.sh RUNDIR CORNER TEMP NETLIST
#   e.g. bash benches/review/case3_halfwave.sh /tmp/h2/case3_tt27 tt 27 build/signoff/rectifier/netlists/adiode_n.spice
#   CASE3_OPTIONS="method=gear reltol=1e-4 trtol=1" bash benches/review/case3_halfwave.sh ...   (integration options)
# RUNDIR gets: the deck, cell.spice (NETLIST), transducer.spice (build/source/), corner.sp, .spiceinit
# (the kit's ngspice spinit), run.log, time.txt. One ngspice thread; CPU-s (user + sys) by /usr/bin/time.
# Prints the run's `name = value` lines and cpu_s; exits with ngspice's status (1 if a figure failed).
set -euo pipefail
[ $# -eq 4 ] || { echo "usage: case3_halfwave.sh RUNDIR CORNER TEMP NETLIST" >&2; exit 1; }
run=$1; corner=$2; temp=$3; net=$(realpath "$4")
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech
src=$root/build/source/transducer.spice
[ -f "$src" ] || { echo "case3: error: $src missing (make source)" >&2; exit 1; }
[ -f "$net" ] || { echo "case3: error: $net missing" >&2; exit 1; }
init=$pdk/ngspice/spinit; [ -f "$init" ] || init=$pdk/combined/spinit
mkdir -p "$run"; cd "$run"
cp "$net" cell.spice; cp "$src" transducer.spice; cp "$init" .spiceinit
cp "$root/benches/review/case3_halfwave.sp" case3_halfwave.sp
printf '.lib %s/combined/sky130.lib.spice %s\n.temp %s\n' "$pdk" "$corner" "$temp" > corner.sp
# CASE3_OPTIONS (optional): one .option line for the run, e.g. "method=gear reltol=1e-4 trtol=1" (the
# cmp bench's integration since the delivery rule); unset: ngspice's defaults, as the review ran it
if [ -n "${CASE3_OPTIONS:-}" ]; then printf '.option %s\n' "$CASE3_OPTIONS" >> corner.sp; fi
rc=0
OMP_NUM_THREADS=1 /usr/bin/time -o time.txt -f '%U %S %e' ngspice -b case3_halfwave.sp > run.log 2>&1 || rc=$?
read -r u s e < <(tail -1 time.txt)
echo "case3 run $run: $corner $temp C, cell $net, ngspice exit $rc"
grep -E '^[a-z_0-9]+ = |^case3: error|Accepted timepoints|Total iterations|Total analysis time' run.log || true
echo "cpu_s = $(awk -v u="$u" -v s="$s" 'BEGIN{print u+s}') (user $u, sys $s; wall $e s)"
exit $rc
