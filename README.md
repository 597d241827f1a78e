# timflip

Timflip sizes piezoelectric harvesting rectifiers and proves its sizing by building one: a
series-flip rectifier (flip_rect) with an active full bridge (afb_rect) as its baseline, on
sky130A, signed off over corners and mismatch after extraction. It is for a team making
batteryless vibration tags for rotating machinery, whose wake-up receiver runs from the
rectifier's output rail VRECT.

The plan is architecture.md (shared with the project); faults found in it and their fixes are
tracked in doc/design_review.rst; measured costs of each run are in doc/budget.md.

## What is built so far

| cell | what | state |
|---|---|---|
| adiode_n | ground-referred active diode (65 devices): common-gate comparator COM_N with a preset offset, starved Schmitt trigger, gates gd = EN.!HOFF.(s2 + HON) and gf = EN.FEN.(s2 + FON), drivers, NMOS pass device in two segments (delivery 0.61 um, flip 160 um at L 0.5 um, and the bias resistor's length, all set by the sizer); ON is the comparator's state; FEN also raises the bias (MRS shorts two of the three bias resistor segments) so that the comparator ends a flip near the current's zero | xschem schematic and symbol; layout built from source in function groups and two bands (9,613 um2), clean in signoff's drc, lvs and pex; cmp bench (benches/cmp.sp) with flip_ctrl and the damper on the extracted netlists at five corners and 30 mismatch samples: trip points, delays, iq, a VRECT-step part, a delivery driven through the transducer with the ring after the release, and an N to P flip with FON; own rows on edges, release current, release point, time from turn-on to release, turn-ons by a VRECT step, the ring's settling, the lowest B at the flip's start and the flip's end (signoff/rectifier.toml; doc/design_review.rst C1 to C4, D2, D5, D6, E2) |
| flip_ctrl | control, first part (90 devices): the delivery rule for both diodes. Per diode an arming input ARM and the comparator's state ON in, hold on (HON) and hold off (HOFF) out: the first turn-on is latched and held for a minimum on-time of 2.4 to 8.2 us at 3.7 and 5.0 V, the first release after it is latched and held until ARM falls; each latch holds about 47 fF on one of its nodes in either state (MOS hold capacitors), so that a kick of a few fC cannot flip it | xschem schematic and symbol; layout built from source in function groups and two bands (7,733 um2), clean in drc, lvs and pex; fctrl bench (benches/fctrl.sp): the hold outputs against a table of input sequences and the minimum on-time, at five corners and VRECT 1.7, 3.7 and 5.0 V |
| damper | pin-B damper (2 devices): 14 kOhm of res_xhigh_po_0p69 (L 4.44 um) in series with 4 pF of cap_mim_m3_1 (4 units of 22.2 x 22.2 um, top plate on the inner node, met3 bottom plate on VSS) from B to VSS. By hand, a 6 uA release moves B by 52 mV at most and B stays within 1 mV after 0.47 us, against 84 mV and 691 us for L and C_pin alone. R is the kit's high-resistance poly because 5 V devices held on leave a dead band at mid-rail when VRECT is low: a transmission gate of them (W 1 L 10) is 5.8 MOhm at B = 0.68 V and 318 MOhm at 0.85 V with VRECT 1.7 V at tt (design review E4) | xschem schematic and symbol; layout drawn by its own Magic script, layout/damper.tcl (2,715 um2, of which the resistor's strip is about 270 um2), clean in drc, lvs and pex; extracted 14.0 kOhm and 4.19 pF at tt; hand figures equal to ngspice on ideal elements within 0.001 % (tests/test_damper.py) |

| source model | spec/reference.toml (the reference case, each value once, with its unit), timflip.spec (reads and checks it), timflip.source (the transducer subcircuit `transducer A B VSS` that every bench includes, written to build/source/transducer.spice by `make source`, and a copy `transducer_n` whose sine starts into the negative half cycle for the cmp bench's delivery part) | open-circuit amplitude 2.227 V in ngspice against 2.228 V by hand (tests/test_source.py) |
| equations | timflip.equations: eq. (2) of the reference paper as printed, the charge-balance model, the RLC flip relation, the ideal full bridge, Voc; `timflip predict` prints them | tests against the paper's 82.7 uW at 3.71 V and hand calculations (tests/test_equations.py) |
| gm/ID tables | timflip.gmid: nfet_g5v0d10v5 and pfet_g5v0d10v5 at the five corners, one ngspice process and one model load a corner (`timflip tables` or `make tables`, into build/tables); lookup by VGS or gm/ID, worst corner | direct operating points of two sized devices at every corner within 0.7 % of the tables, Ron W at tt within 1 % of the figures measured earlier (tests/test_gmid.py) |
| sizer | timflip.sizer (`timflip size spec/reference.toml`, `make size`): SLSQP from seeded starts over the comparator bias, the flip and delivery segments of both diodes and both flip switches; charge-balance power less control power; flip efficiency, guard, delay, iq, area and release-current constraints at every corner; writes the cells that exist through xschem/sizes.toml and predictions to build/predict.json (doc/sizer.md) | tests/test_sizer.py: a known optimum, an infeasible case, each term against a hand calculation, each constraint just past its bound, the committed schematic re-sized byte for byte; the re-sized adiode_n's comparator within 3.4 % of the prediction at every corner (doc/sizer.md) |
| model study | benches/study (the series flip and the active full bridge on ideal elements, control in XSPICE digital primitives), timflip.study (runs them), timflip.study_report (fit, tables, plots); `make study` writes doc/model-study.md | run on demand with `make study`, not in CI (its cost is in doc/budget.md); its post-processing is tested on committed outputs and synthetic runs, and one point of each deck against the hand calculation |

Everything not built or not met yet is listed, a row each with its reason, in signoff/pending.

## Choosing a bench's tolerances

    signoff extract signoff/rectifier.toml adiode_n flip_ctrl damper
    python3 -m timflip.converge benches/cmp.sp --corner tt:27 --corner ff:125 --vdd 3.7 --vdd 5.0 --jobs 6

runs a bench standalone on the extracted cells with its own `option` line, with Gear at reltol 1e-3
and with ngspice's defaults, one run folder each under build/converge, and prints for every corner
and setting the largest difference of any printed figure against the bench's own setting, the
CPU-seconds, and the cheapest setting that stays within 2 % everywhere (doc/budget.md).

## What the models say

    timflip predict spec/reference.toml --eta-f 0.65      # or --r-loop 40.6 (Ohm)

prints the open-circuit amplitude, the flip loop (Z0, half period, the loop resistance that
eta_F allows), and for eq. (2), the charge-balance model and the ideal full bridge the maximum
power, VRECT there, the load that holds it and whether it lies inside the load range, with the
band of eta_F that keeps the charge-balance optimum inside it. `python3 -m timflip.spec FILE`
checks a spec file alone; a bad field gives one line naming it and exit 1.

    python3 -m timflip.damper spec/reference.toml --r 14k --c 4p --i 6u

works out pin B's ring after a release of the given current into L, with the damper and with L and
C_pin alone, and prints the largest excursion and the time after which B stays within 1 mV.

    timflip size spec/reference.toml                       # needs build/tables (make tables)

sizes the block (doc/sizer.md): it prints each start's progress, the sizes with the instances they
set, the power budget at tt, eta_F, VRECT, power, iq and delay at each corner and each constraint
with its worst corner and margin; writes xschem/adiode_n.sch (a re-run on the same inputs leaves
it as it is) and build/predict.json. `--no-write` writes nothing and prints the report only;
`--benchmark` also times one held sweep point of the model study (it writes that run under
build/study). A spec no size meets gives one line naming what it misses, then a line for each such
bound with the figure that would meet it (for the release rule, the least Ip). After every sizing it
prints the guard's window: the lowest trip over VRECT at 200 kOhm and the highest that keeps pin B at
or under 5.5 V after a flip, at each corner (doc/sizer.md). `timflip predict
--load R` adds VRECT and the power at load R for each model.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). It judges DRC, LVS, extraction and
  every specification row over corners and mismatch. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
  signoff/pending, which is not a sign-off.
- xschem (schematics and their netlists, in batch mode), Magic (device generators), KLayout
  (placement and wiring with klayout.db), netgen, ngspice 45, and the sky130A kit under
  $PDK_ROOT.
- Python 3.11 with the pinned packages of pyproject.toml (jinja2, numpy, scipy, matplotlib, klayout; pytest for the
  tests), in a venv; .ci/run makes one.

## Set-up on a fresh machine

Every command in this guide runs from the repository's root, because the tool reads spec/,
xschem/, layout/ and signoff/ and writes build/ by paths relative to it. You make the venv once:

    python3 -m venv .venv && .venv/bin/python -m pip install -e ".[test]"

It holds the pinned packages, pytest and the `timflip` command (.venv/bin/timflip, or `timflip`
after `. .venv/bin/activate`). The Makefile uses .venv/bin/python when it exists.

1. `make` runs the main job on the reference case: builds every netlist (xschem batch mode) and
   layout (Magic device generators, klayout.db placement and wiring) from source, then runs
   `signoff run signoff/rectifier.toml`.
2. `make test` runs the tests (pytest), then the main job. `.ci/run` installs the venv and calls
   it, then prints signoff/pending; it works with an empty HOME.

The tool's own commands are listed by `timflip -h`, and `timflip COMMAND -h` gives the options of
each one.

| command | example | result |
|---|---|---|
| predict | `timflip predict spec/reference.toml --eta-f 0.65 --load "120 kOhm"` | every model's optimum, and VRECT and the power at 120 kOhm |
| size | `timflip size spec/reference.toml --no-write` | the sizes and their report from build/tables, nothing written (without `--no-write`: xschem/*.sch and build/predict.json) |
| tables | `timflip tables --jobs 2` | gm/ID tables in build/tables, 2 corners at once (default 4 at most) |
| source | `timflip source spec/reference.toml -o build/source/transducer.spice` | the transducer subcircuit that the benches include |
| netlist | `timflip netlist adiode_n` | build/netlist/adiode_n.spice from xschem/adiode_n.sch |
| layout | `timflip layout adiode_n` | build/gds/adiode_n.gds from layout/adiode_n.floorplan.toml |

A cell's layout comes from its floorplan, layout/CELL.floorplan.toml, in function groups and bands
(the layout guide, doc/layout.md). To see the extracted wiring of a net, run
`signoff extract signoff/rectifier.toml adiode_n`, then
`python3 -m timflip.netcap build/extracted/adiode_n.spice o1 st`.

Other targets: `make source`, `make netlists`, `make layouts`, `make signoff`, `make clean`,
`make tables` (gm/ID tables, build/tables; JOBS corners at once), `make size` (tables, then the
sizer), and
`make study` (the model study on ideal elements, doc/model-study.md; STUDY_JOBS runs at once, one
ngspice thread each).

## Layout of the repository

    spec/       source cases (TOML)   xschem/   schematics and symbols
    src/timflip the package           benches/  ngspice decks: cmp; benches/review and benches/study
                                                hold decks on ideal elements, which sign off nothing
    layout/     Magic Tcl, klayout.db scripts and floorplans, one per cell
    signoff/    rectifier.toml, rectifier.limits.toml (a copy of the locked specification), pending
    doc/        design_review.rst, budget.md, layout.md (floorplans and the placer)
    tests/      pytest; cases/ (own inputs), fixtures/, faults/

Nothing built is committed: GDS, extraction output and waveforms live under build/.
