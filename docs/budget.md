# Run costs against the budget

The plan's budget (architecture section 9, R7): the whole of CI under 60 minutes on 2 cores, signoff
under 40 of them, 4,800 CPU-seconds at most for signoff. This page holds the measured costs; a
figure names the run that made it.

Machine of these runs: `nproc` = 8, 2026-12-20, ngspice 45, Magic 8.3.629, KLayout 0.30.8 (venv) and
0.30.12 (system), one thread per ngspice run. CPU-seconds are user + system from `/usr/bin/time`.

## Signoff checks, adiode_n (layout of commit "adiode_n layout with rails"; 53 devices, 9,753 um2)

| check | CPU-s | wall s | run |
|---|---|---|---|
| lock | 1.8 | 0.9 | `signoff run signoff/rectifier.toml --only lock` |
| drc (KLayout deck and Magic full rules) | 14.3 | 10.3 | `... --only drc` |
| lvs | 4.3 | 3.5 | `... --only lvs` |
| pex | 4.1 | 3.3 | `... --only pex` |
| whole run (lock, drc, lvs, pex, spec with 40 cmp runs) | 1,300 | 177 on 8 cores | `signoff run signoff/rectifier.toml` |

Building from source: netlist (xschem batch) 0.4 CPU-s, layout (Magic devices, klayout.db place
and route) 3.1 CPU-s (`make -B netlists`, `make -B layouts`).

## cmp bench on the extracted adiode_n, per run

Each deck of the whole run above run again alone from its folder (`/usr/bin/time ngspice -b run.sp`);
the figures it printed equal the whole run's within 0.01%.

| corner | VRECT 3.7 V CPU-s | VRECT 5.0 V CPU-s |
|---|---|---|
| tt | 29.5 | 28.7 |
| ss_cold | 25.9 | 29.9 |
| ss_hot | 25.7 | 32.7 |
| ff_cold | 31.0 | 31.2 |
| ff_hot | 31.3 | 31.8 |
| one mismatch sample (tt, 3.7 V) | 29.2 | |

The whole run holds 10 corner runs (5 corners x 2 VRECT, rows delay and delay_fast) and 30 mismatch
runs (row delay_mc): about 298 + 30 x 29 = 1,170 CPU-s, against 300 CPU-s that section 9 budgets for
cmp and iq together (5 x 3 + 30 runs). **Over budget, about 4 times.** Where it goes: loading the
kit's models costs about 7.5 CPU-s a run (an ngspice deck of two devices took 7.5 s), so 45 runs
cost about 340 CPU-s before simulating anything; each run then holds six transients (two slow
trip ramps and the steps at the corner's VRECT, the same at 1.7 V, and the iq run). The budget line
cannot be met as planned on this kit. (Measured again on 2026-12-21: an operating point with signoff's
own header and start-up file takes 0.65 CPU-s; the 7.5 CPU-s was the deck's standalone .lib line, which
signoff drops. Model loading is therefore not what keeps the bench over its line; see the next
section.) Listed as a miss (signoff/pending, miss:budget_cmp). Ways to
cut it, not yet taken: a coarser trip ramp (the fine ramp moves the trip points by under 1.5 mV, 3%
of the 50 mV overdrive), and the 1.7 V part only at the corners' nominal runs, not in the mismatch
runs.

## cmp bench and the half-wave case since the delivery rule (adiode_n repaired, 2026-12-21)

The repaired adiode_n (delivery rule, review C1; 125 devices, 40,897 um2) made the cmp bench dearer
per time point and forced tighter integration (review C1 and miss:adiode_n_latch_numerics):

1. Whole `signoff run signoff/rectifier.toml` of the working tree (8 cores, 2026-12-21): 62 min user
   time (3,740 CPU-s), 8 min 40 s wall; the spec check 518 s. 10 corner runs and 30 mismatch runs.
2. One run at a time on the same deck and netlist (`/usr/bin/time`, signoff's header and start-up
   file, four runs at once on 8 cores): corner runs 82 to 92 CPU-s (tt 5.0 V, ff -40 C 3.7 V, ss 125 C
   3.7 V), mismatch sample 9: 61 CPU-s.
3. Where it goes, mismatch sample 9 (time points): coarse ramp 25,757 while it ran with FEN high (the
   gate dithered at the trip point; at tt 5.0 V 83,911), 3,898 once the ramp ran under the delivery
   rule (its 700 us hold included); fine ramp 7,557 (max step 0.2 us; at 1 us the latches jumped state
   once in 40 runs); delay steps 13,596 (20 us wait for rdy at max step 2 ns); delivery 4,941; 54.5
   CPU-s for the run alone.
4. Against the plan's 300 CPU-s for cmp and iq (section 9): about 12 times over (miss:budget_cmp).
   The whole CI on 2 cores: 30.4 min, 3,440 CPU-s (clean clone of deee5f2, table under CI below).

Three cycles of the half-wave case (architecture section 9; review deck
benches/review/case3_halfwave.sp on the extracted repaired cell, tt 27 C, VRECT 3.7 V, max step 2 us,
one thread; EN falls for 50 us at 7 and 12 ms to re-arm the delivery rule once a cycle):

| integration | rising edges of ON, deliveries 1 / 2 / 3 | lowest B | time points | CPU-s |
|---|---|---|---|---|
| ngspice defaults (trapezoidal, reltol 1e-3, trtol 7), as the review ran it | 2 / 1 / 1 | -98.0 mV | 17,725 | 67.0 |
| Gear, reltol 1e-4, trtol 1 (the cmp bench's) | 1 / 1 / 1 | -97.8 mV | 77,378 | 220.3 |
| review of commit d778e04 (chattering cell, defaults) | 615 in delivery 1 | -411 mV | 66,088 | 228 |

With EN held high (the deck as first written) deliveries 2 and 3 ran on the body diode (B to -428 and
-528 mV): the rule holds the gate off until EN falls. The first datum for the op and sweep benches: a
single diode on the reference transducer costs 67 to 220 CPU-s for three cycles, against 20 CPU-s a
sweep point in section 9, before flip_rect adds a second diode, the switches and the control; at the
defaults the latches miscount (2 edges in delivery 1). Those benches' tolerances are to be chosen by
a convergence run on flip_rect.

## CI

| what | wall | CPU-s | run |
|---|---|---|---|
| `bash .ci/run` whole: venv, pytest (25 tests, 21 s), netlist and layout build, `signoff run` | 630 s (10.5 min) | 1,199 | clean clone of commit b542912 in /tmp/fresh, empty HOME, 2 cores: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`; exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 589 s | | same run |
| `bash .ci/run` whole, with the source model, equations and model study's tests (155 tests, 33 s) | 608 s (10.1 min) | 1,128 | clean clone of commit 31dc88f in /tmp/ci4, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 535 s | | same run |
| `bash .ci/run` whole, with the gm/ID tables' and the sizer's tests (216 tests, 122 s) and adiode_n as the sizer drew it | 642 s (10.7 min) | 1,137 | clean clone of commit dd05efe in /tmp/ci6, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 476 s | | same run |
| `bash .ci/run` whole, with the repaired adiode_n (delivery rule) and its cmp bench (219 tests, 130 s) | 1,822 s (30.4 min) | 3,440 | clean clone of commit deee5f2 in /tmp/ci10, empty HOME, 2 cores (`taskset -c 0,1`); exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 1,649 s | | same run |

Against the plan's 60 minutes for CI and 40 for signoff on 2 cores: about 30 minutes since the
delivery rule (deee5f2), with one cell and one bench; the cmp bench takes most of it (above). The model study is not part of it (below).

## Model study on ideal elements (`make study`; not in CI)

Run of 2026-12-20 (`python3 -m timflip.study run --jobs 7`, nproc 8, one ngspice thread a run; the
figures of docs/model-study.md): 172 runs, 3,738 CPU-s of ngspice (user + system of each run, read
by timflip.study), 834 s wall. The whole command under `/usr/bin/time`: 3,488 s user + 254 s system,
13 min 57 s wall.

| runs | count | CPU-s | CPU-s a run |
|---|---|---|---|
| series flip, VRECT held (6 eta_F x 18 VRECT, 3 cycles) | 108 | 1,023 | 9.5 |
| full bridge, VRECT held (12 VRECT, 3 cycles) | 12 | 23 | 1.9 |
| series flip, blanking cut short (3 eta_F x 5 intervals, 3 cycles) | 15 | 1,744 | 116 |
| series flip, resistive (31 loads, 8 cycles) | 31 | 902 | 29 |
| full bridge, resistive (6 loads, 8 cycles) | 6 | 45 | 7.6 |

Four of the blanking runs (2 us at every eta_F, 10 us at 0.6, 30 us at 0.7) cost 1,466 CPU-s between
them: with the ring firing the control, it makes 290 to 1,910 state changes a cycle. The study as a
whole does not fit CI: 3,738 CPU-s is about 31 minutes on CI's 2 cores, on top of the signoff run.
CI runs its post-processing tests on committed outputs (tests/cases/study) and synthetic runs, and
one held point of each deck against the hand calculation (tests/test_study_decks.py, about 4 s).

Integration: the flip decks use ngspice's trapezoidal rule. A trial with gear on the held run at
eta_F 0.8 and 5.0 V (first study run's decks) put the ring past the rail at 15 us against 94 us with
the trapezoidal rule and 95 us by hand: gear damps the 5.7 MHz L-C_pin ring. The full-bridge decks
use gear: with a store capacitor, the trapezoidal rule stopped on 'time step too small' (loads 30 and
80 kOhm) or ran 200 to 600 CPU-s a run to a wrong power (40, 50, 65 kOhm) in the first study run;
with gear the same loads take 6 to 7 CPU-s.

## gm/ID tables (`make tables`, `python3 -m timflip.gmid`)

Run of 2026-12-20 (`python3 -m timflip.gmid --jobs 5`, nproc 8): one ngspice process a corner, both
devices at 8 lengths (0.5 to 4 um), 9 VDS values and 501 VGS points; CPU-s read by timflip.gmid and
written into build/tables/CORNER.json:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | all |
|---|---|---|---|---|---|---|
| CPU-s | 10.1 | 11.5 | 9.6 | 10.6 | 10.8 | 52.6 (12 s wall) |

Against the target of 60 CPU-s a corner: about a sixth. Loading the kit's models is most of it: an
operating point of two devices alone took 8.3 CPU-s at tt. The sweeps were first run with the four
lengths 0.5, 1, 2 and 4 um (9.8 to 10.8 CPU-s a corner); between 0.5 and 1 um the interpolated ID
was then 5.5 % over a direct operating point (L 0.75 um, tt, VGS 1.5 V, VDS 1.85 V), so the lengths
0.6, 0.75, 1.5 and 3 um were added at no visible cost; at L 0.68 and 2.5 um the difference is now
under 0.2 % for ID and gm at that bias.

The test of tests/test_gmid.py builds the tables again for the session (five corners) and checks two
sized devices at every corner against direct operating points: in a run of that check's code on
these tables (2026-12-20), the largest difference was 0.67 % (ID, nfet, ff_cold), against the bound
of 2 %.

## Sizer (`timflip size`, `make size`)

Measured in one run, `timflip size spec/reference.toml --no-write --benchmark` (2026-12-20, nproc 8,
nothing else running): the sizer took 24.3 CPU-s (8 SLSQP starts over 5 variables, every corner at each
evaluation, then 128 roundings); right after, in the same run, one transient sweep point, the model
study's held point on ideal elements (benches/study/flip.sp, 3 cycles, eta_F 0.683 and VRECT 4.958 V,
the sizer's tt figures; one ngspice thread) took 10.5 CPU-s. Ratio 2.3: the whole sizing costs about
two ideal-element sweep points. A point of the real sweep bench on the extracted block (not built)
will cost more than the ideal one: the architecture's budget allows 20 CPU-s a point. The held point
gave 120.6 uW against the sizer's 122.9 uW into the load at tt (charge-balance model, -1.9 %).
The plain run that wrote the schematics took 19.3 CPU-s; the tests of tests/test_sizer.py take about
55 s, most of it the two runs on the session's real tables (the byte-for-byte re-sizing, 8 starts,
and the infeasible guard at 5.0 V, 2 starts).
