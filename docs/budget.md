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
cannot be met as planned on this kit. Listed as a miss (signoff/pending, miss:budget_cmp). Ways to
cut it, not yet taken: a coarser trip ramp (the fine ramp moves the trip points by under 1.5 mV, 3%
of the 50 mV overdrive), and the 1.7 V part only at the corners' nominal runs, not in the mismatch
runs.

## CI

| what | wall | CPU-s | run |
|---|---|---|---|
| `bash .ci/run` whole: venv, pytest (25 tests, 21 s), netlist and layout build, `signoff run` | 630 s (10.5 min) | 1,199 | clean clone of commit b542912 in /tmp/fresh, empty HOME, 2 cores: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`; exit 0, SIGNOFF OPEN |
| of which `signoff run`'s spec check | 589 s | | same run |

Against the plan's 60 minutes for CI and 40 for signoff on 2 cores: 10.5 minutes now, with one
cell and one bench; the cmp bench takes most of it (above).
