# Run costs against the budget

Sign-off must fit in 4,800 CPU-seconds, and the whole of CI in 60 minutes on 2 cores with sign-off
taking at most 40 of them (the architecture, section 9). This page gives the budget lines and the
measured cost of every run that exists so far. Each figure names the run that made it, so you can
repeat it with the command given.

Unless a row says otherwise, the runs were made on a machine with `nproc` = 8, ngspice 45, Magic
8.3.629 and KLayout 0.30.8 (venv) and 0.30.12 (system), with one thread per ngspice run.
CPU-seconds are user plus system time from `/usr/bin/time`.

Sign-off run C is `signoff run signoff/rectifier.toml -j 7` of the working tree on 2026-12-21 whose
cells and benches the lean adiode_n commit holds. Runs A and B of that day came before the last
changes to the comparator's trigger, flip_ctrl's latch done and the cmp bench's tolerances.

Sign-off run F is `signoff run signoff/rectifier.toml -j 7 --out build/lead_work/runF` of the working
tree on 2026-12-21 whose cells and benches the pin-B damper commit holds: adiode_n with the flip-mode
bias (65 devices), the damper, and the cmp bench driven through the transducer with a flip part, at
Gear, reltol 1e-4, trtol 1, chgtol 1e-15 and vntol 1e-7. Runs D and E of that day came before the
last changes to the bench's tolerances and its reading of the flip's end.

Sign-off run H is `signoff run signoff/rectifier.toml -j 6 --out build/l19/runH` of the working tree
committed as 661d330 on 2026-12-21: adiode_n and flip_ctrl placed in function groups and two bands
each (the layout guide, doc/layout.md), benches as in run F. It took 2,298 CPU-s in 6 min 31 s of
wall time on 8 cores. The damper's pins moved to met3 during the run, after its drc, lvs and pex;
`signoff run signoff/rectifier.toml --only drc,lvs,pex --out build/l19/so4` passed them on the new
pins.

Sign-off run I is `signoff run signoff/rectifier.toml -j 7 --out build/l19/runI` of the working tree
on 2026-12-21 whose cells and benches the commit of flip_ctrl's hold capacitors holds: adiode_n as in
run H, the damper's pins on met3, and flip_ctrl with about 47 fF on one node of each latch in either
state (90 devices). It took 2,682 CPU-s in 6 min 37 s of wall time on 8 cores.

## Budget lines

| item | runs (5 corners) | CPU-s a run (target) | CPU-s |
|---|---|---|---|
| cmp, both diodes | 2 x (10 + 30 mismatch) | 15 corner, 10 mismatch | 900 |
| iq | 10 | 5 | 50 |
| op (3 cycles of flip_rect from a preset state) | 5 + 30 mismatch | 25 | 875 |
| sweep, flip 6 points + baseline 5 points | 55 | 25 flip, 8 baseline | 950 |
| soa (open load; sweep ends read from the sweep) | 5 | 25 | 125 |
| faults: flip_switch_tenth, offset_inverted (op at 5 corners each), pass_shrunk (the sweep) | 65 | as above | 1,200 |
| both orders: the held sweep at tt ascending and descending | 2 x 6 points | 25 | 300 |
| coldstart (stretch) | 5, stopped on event | 80 | 400 |
| total | | | 4,800 |

| cell | target area (um2) | devices | area (um2) | run |
|---|---|---|---|---|
| adiode_n | 10,000 | 65 | 9,613 (16,134 in run F) | sign-off run I |
| flip_ctrl (with the guard, power-on detector and start-up path) | 8,000 | 90 (delivery rule only) | 7,733 (7,718 with 82 devices in run F) | sign-off run I |
| damper | 1,000 for the resistor, the MIM over other devices | 2 | 2,715 standing alone | sign-off run I |
| flip_rect | 40,000 (specification 50,000) | not built | | |

## cmp bench with the transducer and the flip part

The delivery part now runs 2.64 ms through the transducer instead of 1.67 ms from an ideal source,
and the flip part adds 13 us of an N to P flip. Run F's decks of tt 3.7 V, ss 125 C 3.7 V and
sample 1, run again alone with signoff's header (three at once on 8 cores, `/usr/bin/time ngspice -b
run.sp`), cost 69.9, 63.3 and 54.3 CPU-s, against the budget's 15 for a corner run and 10 for a
mismatch run. In a standalone tt deck of the bench as it stood between runs D and E, timed with `rusage` after each analysis,
the VRECT-step part took 8,596 time points and 33 of about 100 CPU-s, because pin A was held at
VRECT and the step rang L with the floating pin's 2 pF for the whole part. The bench now opens the
transducer's switches outside the delivery and flip parts. With the damper emptied (a subcircuit
with no devices, tt 3.7 V, the bench alone on run F's extracted cells) the deck took 345.4 CPU-s and
its delivery part 95,034 time points against 4,674, because L then rings with pin B's capacitance
while B sits above 0 V before the turn-on. The whole of run F took 6 min
on 8 cores (`-j 7`), 335 s of it in the spec check.

Convergence run E is `python3 -m timflip.converge benches/cmp.sp --corner tt:27 --corner ff:125 --vdd
3.7 --vdd 5.0 --jobs 6 --out build/converge_e` on run F's extracted cells (2026-12-21). Only the
present setting holds the bench's own checks at every point, so it stays:

| setting | CPU-s, 4 points | state |
|---|---|---|
| Gear, reltol 1e-4, trtol 1, chgtol 1e-15, vntol 1e-7 (present) | 307.7 | reference |
| Gear, reltol 1e-3 | 139.6 | tt: the diode never released; ff 125 C: 2 gate edges at 5.0 V, release current 1,140 % off at 3.7 V |
| ngspice defaults | 105.7 | every point failed a check of the bench (release current undecided, or never released) |

Convergence run I is the same command with `--jobs 7 --out build/l19/converge_i` on sign-off run I's
extracted cells, with flip_ctrl's hold capacitors (2026-12-21, 1,396 CPU-s in 11 min 21 s). The
present setting is again the only one within 2 % at every point:

| setting | CPU-s, 4 points | state |
|---|---|---|
| present | 399.2 | reference |
| Gear, reltol 1e-3 | 186.7 | tt 3.7 V and ff 125 C 5.0 V: release current undecided; tt 5.0 V: the diode never turned on; ff 125 C 3.7 V: flip_end_n_ns off by 7,310 % |
| ngspice defaults | 810.0 | tt 3.7 V (620 CPU-s) and ff 125 C 5.0 V: release current undecided; tt 5.0 V: 2 gate edges; ff 125 C 3.7 V: i_rel_n_ua off by 4,380 % |

The ring figures come from the post script, so a convergence run does not compare them.

## cmp bench since the lean adiode_n

Every figure of a bench must agree within 2 % between the sign-off tolerances and Gear at reltol
1e-3 (the architecture, section 3.1). The convergence run compares every figure the cmp bench prints
on the lean adiode_n with flip_ctrl's delivery rule at three settings, against the tightest.
The run below is `python3 -m timflip.converge benches/cmp.sp --corner tt:27 --corner ff:125 --vdd 3.7
--vdd 5.0 --jobs 6` on the extracted cells of sign-off run C (2026-12-21), six runs at once on 8 cores
with the kit's `.lib` line, so its CPU-seconds are higher than in a sign-off run. A failed run is one
that stopped on a check of the bench itself; its figures that it did print are compared all the same.

| setting | corner, VRECT | largest figure difference against the tightest | CPU-s a corner run |
|---|---|---|---|
| Gear, reltol 1e-4, trtol 1, chgtol 1e-15 (present) | tt, 3.7 V | reference | 74.8 |
| Gear, reltol 1e-4, trtol 1, chgtol 1e-15 (present) | tt, 5.0 V | reference | 73.5 |
| Gear, reltol 1e-4, trtol 1, chgtol 1e-15 (present) | ff 125 C, 3.7 V | reference | 70.5 |
| Gear, reltol 1e-4, trtol 1, chgtol 1e-15 (present) | ff 125 C, 5.0 V | reference | 71.3 |
| Gear, reltol 1e-3 | tt, 3.7 V | 100 % (dlv_edges_n 2 against 1); delays 3.4 to 5.6 % | 34.3 |
| Gear, reltol 1e-3 | tt, 5.0 V | failed (release current undecided); delays 1.9 to 5.6 % | 37.9 |
| Gear, reltol 1e-3 | ff 125 C, 3.7 V | 400 % (dlv_edges_n 5 against 1); delay_n_low_ns 9.0 % | 39.2 |
| Gear, reltol 1e-3 | ff 125 C, 5.0 V | failed (release current undecided); delay_n_low_ns 9.0 % | 38.7 |
| ngspice defaults | tt, 3.7 V | failed (release current undecided); delay_n_low_ns 5.8 % | 36.5 |
| ngspice defaults | tt, 5.0 V | failed (release current undecided); delays 4.6 to 5.8 % | 35.6 |
| ngspice defaults | ff 125 C, 3.7 V | failed (gates in the wrong state in the delay steps) | 37.0 |
| ngspice defaults | ff 125 C, 5.0 V | 400 % (dlv_edges_n 5 against 1); i_rel_n_ua 19.4 % | 34.8 |

Only the present setting stays within 2 %, so the bench keeps it. At the looser settings the delivery
counts 2 to 5 gate edges, because flip_ctrl's latches change state inside one long time step (its
pending row names the case), and the delays move by up to 9 %.

Repeated alone with signoff's header (five at once on 8 cores), a corner run of sign-off run C costs
40 to 44 CPU-s (tt and ss 125 C, 3.7 V) against the target of 15, and a mismatch run 27 CPU-s (samples 1
and 14) against 10. The fctrl bench costs 7.7 CPU-s a run (tt, 3.7 V). The whole of run C
(`signoff run signoff/rectifier.toml -j 7`: drc, lvs, pex, 10 corner and 30 mismatch cmp runs, 15 fctrl
runs) took 1,383 CPU-s (22 min 51 s user, 12 s system) in 3 min 23 s on 8 cores.

With the delivery rule inside adiode_n the bench cost more than ten times its line. Those figures
are kept in the design review, findings R7 and D8.

## Half-wave review deck with the pin-B damper

After every release the off-chip L (390 uH) rings with pin B's 2 pF, and at the cmp bench's
tolerances the solver follows that ring in short steps. The pin-B damper (`damper B VSS`, 14 kOhm
in series with 4 pF) ends the ring within about a microsecond. The table gives the cost of case 3
of the review decks guide (three cycles, 15 ms at VRECT 3.7 V, 2 us step limit) on the extracted
adiode_n and flip_ctrl, with and without the extracted damper on B, at the cmp bench's tolerances
(Gear, reltol 1e-4, trtol 1, chgtol 1e-15). The adiode_n used has the flip-mode bias boost, which is
off here because FEN is held low.

| case | corner | damper | CPU-s | time points | gd edges a delivery |
|---|---|---|---|---|---|
| 3 | tt 27 C | no | 339.6 | 72,050 | 1 / 1 / 1 |
| 3 | tt 27 C | yes | 77.0 | 13,616 | 1 / 1 / 1 |
| 3 | ff -40 C | no | 493.0 | 106,014 | 1 / 1 / 1 |
| 3 | ff -40 C | yes | 72.4 | 15,046 | 1 / 1 / 1 |
| 3 | ss 125 C | no | 187.3 | 38,564 | 1 / 1 / 1 |
| 3 | ss 125 C | yes | 83.0 | 13,328 | 1 / 1 / 1 |

These runs were made on 2026-12-21 from the working tree, with uncommitted changes on top of
commit 1925cac, with `bash benches/review/case3_halfwave.sh` and run folders under build/case3_cost,
two at a time while other jobs shared the machine (load average 3 to 7). Every run ended with exit
0. Without the damper a run takes 5.3 times the time points and 4.4 times the CPU-seconds of the
run with it at tt 27 C, 7.0 and 6.8 times at ff -40 C, and 2.9 and 2.3 times at ss 125 C. Each
figure includes the 7.5 CPU-s of the kit's `.lib` line, and a damped run comes close to the 7,500
points that the 2 us step limit alone sets.

The CPU-seconds of these runs are high because of the shared machine, so the time points are the
firmer comparison. Sign-off run C's extracted adiode_n (without the boost), run again the same way
at tt 27 C right after, took the same 70,077 points as in the review decks guide but 368.6 CPU-s
against 188.6. A repeat of the tt pair gave the same time points and 317.3 and 76.0 CPU-s.

## Earlier cmp and sign-off runs

Sign-off of adiode_n's first drawing (layout of commit "adiode_n layout with rails", 53 devices,
9,753 um2):

| check | CPU-s | wall s | run |
|---|---|---|---|
| lock | 1.8 | 0.9 | `signoff run signoff/rectifier.toml --only lock` |
| drc (KLayout deck and Magic full rules) | 14.3 | 10.3 | `... --only drc` |
| lvs | 4.3 | 3.5 | `... --only lvs` |
| pex | 4.1 | 3.3 | `... --only pex` |
| whole run (lock, drc, lvs, pex, spec with 40 cmp runs) | 1,300 | 177 on 8 cores | `signoff run signoff/rectifier.toml` |

On that drawing a cmp corner run cost 25.7 to 32.7 CPU-s and a mismatch run 29.2 CPU-s (each deck
of the whole run above run again alone, `/usr/bin/time ngspice -b run.sp`). The bench came to about
1,170 CPU-s, about 4 times the 300 CPU-s then budgeted for cmp and iq. Building from source
took 0.4 CPU-s for the netlist and 3.1 CPU-s for the layout (`make -B netlists`, `make -B layouts`).

Loading the kit's models is cheap inside sign-off. An operating point with signoff's own header and
start-up file takes 0.65 CPU-s (2026-12-21), while a standalone deck's `.lib` line costs about
7.5 CPU-s (a deck of two devices, 2026-12-20).

Three cycles of one diode on the reference transducer (the half-wave review deck, case 3 of the
review decks guide) cost 67.0 CPU-s at ngspice's defaults and 220.3 CPU-s at the cmp bench's
tolerances, against 25 CPU-s for a three-cycle flip_rect run.

## CI

| what | wall | CPU-s | run |
|---|---|---|---|
| `bash .ci/run` whole: venv, pytest (25 tests, 21 s), netlist and layout build, `signoff run` | 630 s (10.5 min) | 1,199 | clean clone of commit b542912 in /tmp/fresh, empty HOME, 2 cores: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`; exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 589 s | | same run |
| `bash .ci/run` whole, with the source model, equations and model study's tests (155 tests, 33 s) | 608 s (10.1 min) | 1,128 | clean clone of commit 31dc88f in /tmp/ci4, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 535 s | | same run |
| `bash .ci/run` whole, with the gm/ID tables' and the sizer's tests (216 tests, 122 s) and adiode_n as the sizer drew it | 642 s (10.7 min) | 1,137 | clean clone of commit dd05efe in /tmp/ci6, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 476 s | | same run |
| `bash .ci/run` whole, with the delivery rule inside adiode_n and its cmp bench (219 tests, 130 s) | 1,822 s (30.4 min) | 3,440 | clean clone of commit deee5f2 in /tmp/ci10, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 1,649 s | | same run |
| `bash .ci/run` whole, with the lean adiode_n, flip_ctrl and their benches (254 tests, 142 s) | 881 s (14.7 min) | 1,590 | clean clone of commit e337d04 in /tmp/ci17, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 680 s | | same run |
| `bash .ci/run` whole, with the damper, the cmp bench through the transducer and its flip part (315 tests, 149 s) | 1,283 s (21.4 min) | 2,375 | clean clone of commit 9f93aa6 in /tmp/ci18b.ssOl, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 1,076 s | | same run |
| `bash .ci/run` whole, with the placement in function groups and flip_ctrl's hold capacitors (365 tests, 166 s) | 1,454 s (24.2 min) | 2,716 | clean clone of commit 33aa16f in /tmp/ci19c.IoPu, empty HOME, 2 cores (`taskset -c 2,3`), while the CI of 111cdd0 ran on two other cores; exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 1,232 s | | same run |

The model study is not part of CI.

## Model study on ideal elements (`make study`)

Run of 2026-12-20 (`python3 -m timflip.study run --jobs 7`, one ngspice thread a run): 172 runs,
3,738 CPU-s of ngspice (user plus system of each run, read by timflip.study), 834 s wall. The whole
command under `/usr/bin/time` took 3,488 s user and 254 s system, 13 min 57 s wall.

| runs | count | CPU-s | CPU-s a run |
|---|---|---|---|
| series flip, VRECT held (6 eta_F x 18 VRECT, 3 cycles) | 108 | 1,023 | 9.5 |
| full bridge, VRECT held (12 VRECT, 3 cycles) | 12 | 23 | 1.9 |
| series flip, blanking cut short (3 eta_F x 5 intervals, 3 cycles) | 15 | 1,744 | 116 |
| series flip, resistive (31 loads, 8 cycles) | 31 | 902 | 29 |
| full bridge, resistive (6 loads, 8 cycles) | 6 | 45 | 7.6 |

Four of the blanking runs (2 us at every eta_F, 10 us at 0.6, 30 us at 0.7) cost 1,466 CPU-s
between them, because the ring fires the control 290 to 1,910 times a cycle. The whole study would
take about 31 minutes on CI's 2 cores, so CI runs only its post-processing tests on committed
outputs (tests/cases/study) and synthetic runs, and one held point of each deck against the hand
calculation (tests/test_study_decks.py, about 4 s).

The flip decks use ngspice's trapezoidal rule, because Gear damps the 5.7 MHz L-C_pin ring. On the
held run at eta_F 0.8 and 5.0 V of the first study run, Gear put the ring past the rail for 15 us
against 94 us with the trapezoidal rule and 95 us by hand. The full-bridge decks use Gear, because
with a store capacitor the trapezoidal rule stopped on 'time step too small' (30 and 80 kOhm) or ran
200 to 600 CPU-s a run to a wrong power (40, 50, 65 kOhm) in the first study run. With Gear the same
loads take 6 to 7 CPU-s.

## gm/ID tables (`make tables`)

Run of 2026-12-20 (`python3 -m timflip.gmid --jobs 5`): one ngspice process a corner, both devices
at 8 lengths (0.5 to 4 um), 9 VDS values and 501 VGS points. The CPU-seconds are read by
timflip.gmid and written into build/tables/CORNER.json.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | all |
|---|---|---|---|---|---|---|
| CPU-s | 10.1 | 11.5 | 9.6 | 10.6 | 10.8 | 52.6 (12 s wall) |

That is about a sixth of the target of 60 CPU-s a corner. Loading the kit's models is most of it,
since an operating point of two devices alone took 8.3 CPU-s at tt.

## Sizer (`timflip size`, `make size`)

In one run of `timflip size spec/reference.toml --no-write --benchmark` (2026-12-20, nothing else
running; `--no-write` now writes nothing, so the two options no longer go together and the same
figures come from `timflip size spec/reference.toml --benchmark`), the sizer took 24.3 CPU-s for 8 SLSQP starts over 5 variables, with every corner at each
evaluation, and then 128 roundings. Right after, in the same run, one held sweep point of the model
study on ideal elements (benches/study/flip.sp, 3 cycles, eta_F 0.683 and VRECT 4.958 V, the sizer's
tt figures) took 10.5 CPU-s. The whole sizing therefore costs about two ideal-element sweep points
(ratio 2.3). The plain run that wrote the schematics took 19.3 CPU-s, and the tests of
tests/test_sizer.py take about 55 s, most of it the two runs on the session's real tables.
