"""The model study on ideal elements: which power model the series-flip circuit follows, where the
design band lies, how big the ring after a flip is (architecture 2, 3.3 and 6; review R1, R3, R5).

    python3 -m timflip.study run [--spec spec/reference.toml] [--jobs N]   every run, then the report
    python3 -m timflip.study report                                         the report again, from
                                                                            build/study/results.json

Runs benches/study/flip.sp and fb.sp (ideal elements; they sign off nothing), one ngspice process
and one thread a run, each in its own folder build/study/NAME/, N at once. Phase 1 holds VRECT at
each point of a fixed grid (no model chooses the points); phase 2 loads the rectifier with resistors,
each run started at the VRECT that phase 1 found for that load, and runs a fixed count of cycles.
Writes build/study/results.json, doc/model-study.md, doc/model-study/points.csv and the plots
doc/model-study/*.png. A run that fails (ngspice's exit, a missing or garbled figure) is listed in
the report and makes the command exit 1.
"""

from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from timflip import equations as eq
from timflip.readout import ReadoutError, read
from timflip.source import Transducer
from timflip.spec import Spec, SpecError, load
from timflip.sweep import SweepError, vrect_at_load

ROOT = Path(__file__).resolve().parents[2]
BENCHES = Path("benches/study")
RUNS = Path("build/study")

# the plan of runs: fixed grids, chosen before any run and without a model
ETAS_HELD = (0.5, 0.55, 0.6, 0.65, 0.7, 0.8)        # target eta_F, set through the loop resistance
ETAS_LOAD = (0.5, 0.6, 0.7, 0.8)
V_FLIP = tuple(round(0.5 * k, 2) for k in range(1, 19))    # 0.5 to 9.0 V
V_FB = tuple(round(0.2 * k, 2) for k in range(1, 13))      # 0.2 to 2.4 V
R_FLIP = (50e3, 75e3, 100e3, 130e3, 160e3, 200e3, 250e3, 320e3)
R_FB = (20e3, 30e3, 40e3, 50e3, 65e3, 80e3)
BLANK_ETAS = (0.6, 0.7, 0.8)
BLANK_V = 5.0
BLANKS = (2e-6, 10e-6, 30e-6, 100e-6, 200e-6)

# ideal control (architecture 3.3): dead time, blanking after a flip, the shortest flip and
# delivery before their end is judged, comparator gain for the time-step control
CONTROL = {"tdead": 20e-9, "tblank": 200e-6, "tminf": 1e-6, "tmind": 2e-6, "kc": 1e4}
FB_CONTROL = {"rd": 5.0, "tmind": 2e-6, "tblank": 50e-6, "kc": 1e4}
NCYC_HELD = 3
NCYC_LOAD = 8
C_STORE = 1e-6


@dataclass
class Run:
    name: str
    deck: str                 # flip or fb
    group: str                # held, load or blank
    params: dict
    store: str
    ncyc: int
    eta_target: float | None = None
    vk: float | None = None
    rload: float | None = None
    tblank: float | None = None
    status: str = "not run"
    reason: str = ""
    cpu_s: float = 0.0
    figures: dict = field(default_factory=dict)
    cycles: list = field(default_factory=list)


def switch_resistance(spec: Spec, eta_f: float) -> float:
    """On-resistance of each of the flip loop's two ideal switches for a target eta_F: the loop
    resistance of the plan's RLC relation, less R_L, split equally."""
    r = (eq.r_loop_from_eta_f(eta_f, spec.l, spec.cp) - spec.r_l) / 2
    if r <= 0:
        raise ValueError(f"eta_F {eta_f} needs a loop resistance under R_L alone")
    return r


def _held_store(vk: float) -> str:
    return f"* VRECT held by a source\nVst vrect 0 {vk:.6g}\n"


def _load_store(rload: float, vstart: float) -> str:
    return (f"* store capacitor and resistive load\nCst vrect 0 {C_STORE:.6g}\nRld vrect 0 {rload:.6g}\n"
            f".ic v(vrect)={vstart:.6g}\n")


def flip_run(spec: Spec, group: str, eta: float, ncyc: int, *, vk=None, rload=None, vstart=None,
             tblank=None) -> Run:
    r = switch_resistance(spec, eta)
    p = dict(CONTROL, fp=spec.fp, rsw=r, rd=r, eta0=eta, ncyc=ncyc)
    if tblank is not None:
        p["tblank"] = tblank
    if group == "load":
        p.update(vstart=vstart, cstore=C_STORE)
        store = _load_store(rload, vstart)
        name = f"flip_load_e{eta:.2f}_r{rload / 1e3:g}k"
    else:
        p.update(vstart=vk, cstore=0.0)
        store = _held_store(vk)
        name = f"flip_{group}_e{eta:.2f}_v{vk:g}" + (f"_b{tblank * 1e6:g}u" if group == "blank" else "")
    return Run(name=name, deck="flip", group=group, params=p, store=store, ncyc=ncyc, eta_target=eta,
               vk=vk, rload=rload, tblank=p["tblank"])


def fb_run(spec: Spec, group: str, ncyc: int, *, vk=None, rload=None, vstart=None) -> Run:
    p = dict(FB_CONTROL, fp=spec.fp, ncyc=ncyc)
    if group == "load":
        p.update(vstart=vstart, cstore=C_STORE)
        return Run(name=f"fb_load_r{rload / 1e3:g}k", deck="fb", group="load", params=p,
                   store=_load_store(rload, vstart), ncyc=ncyc, rload=rload)
    p.update(vstart=vk, cstore=0.0)
    return Run(name=f"fb_held_v{vk:g}", deck="fb", group="held", params=p, store=_held_store(vk),
               ncyc=ncyc, vk=vk)


def plan_phase1(spec: Spec) -> list[Run]:
    runs = [flip_run(spec, "held", e, NCYC_HELD, vk=v) for e in ETAS_HELD for v in V_FLIP]
    runs += [fb_run(spec, "held", NCYC_HELD, vk=v) for v in V_FB]
    runs += [flip_run(spec, "blank", e, NCYC_HELD, vk=BLANK_V, tblank=b) for e in BLANK_ETAS for b in BLANKS]
    return runs


def held_points(runs: list[Run], deck: str, eta: float | None) -> list[tuple[float, float]]:
    """(VRECT, P) of the good held runs of one deck and target eta_F, sorted by VRECT."""
    pts = [(r.vk, r.figures["p_uw"] * 1e-6) for r in runs
           if r.status == "ok" and r.group == "held" and r.deck == deck and r.eta_target == eta]
    return sorted(pts)


def start_voltage(runs: list[Run], deck: str, eta: float | None, rload: float) -> float:
    """VRECT at which phase 1 found this load (the circuit's own result; no model): interpolated
    through the run of consecutive held points around the largest power along which the load
    V^2/P rises with VRECT (points where the control misfired, or past the source's reach, break
    that run and are left out)."""
    pts = held_points(runs, deck, eta)
    if not pts:
        raise SweepError("no held point")
    k = max(range(len(pts)), key=lambda i: pts[i][1])
    loads = [v * v / p if p > 0 else None for v, p in pts]
    lo = hi = k
    while lo > 0 and loads[lo - 1] is not None and loads[lo - 1] < loads[lo]:
        lo -= 1
    while hi < len(pts) - 1 and loads[hi + 1] is not None and loads[hi + 1] > loads[hi]:
        hi += 1
    return vrect_at_load(rload, loads[lo:hi + 1], [v for v, _ in pts[lo:hi + 1]])


def plan_phase2(spec: Spec, phase1: list[Run]) -> tuple[list[Run], list[str]]:
    runs, skipped = [], []
    for e in ETAS_LOAD:
        for r in R_FLIP:
            try:
                runs.append(flip_run(spec, "load", e, NCYC_LOAD, rload=r, vstart=start_voltage(phase1, "flip", e, r)))
            except SweepError as err:
                skipped.append(f"flip eta_F {e}, {r / 1e3:g} kOhm: {err}")
    for r in R_FB:
        try:
            runs.append(fb_run(spec, "load", NCYC_LOAD, rload=r, vstart=start_voltage(phase1, "fb", None, r)))
        except SweepError as err:
            skipped.append(f"fb, {r / 1e3:g} kOhm: {err}")
    return runs, skipped


def _params_text(run: Run) -> str:
    names = " ".join(f"{k}={v:.9g}" for k, v in run.params.items())
    shared = " ".join(f"{k}={{{k}}}" for k in ("fp", "ncyc", "vstart", "cstore", "tblank"))
    return (f"* {run.name}: written by timflip.study; do not edit\n.param {names}\n"
            f".csparam {shared}\n")


def execute(run: Run, root: Path) -> Run:
    """Run one deck in its own folder, one ngspice thread; fill status, figures, cycles, cpu_s."""
    folder = root / RUNS / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.sp").write_text(_params_text(run))
    (folder / "store.sp").write_text(run.store)
    log = folder / "run.out"
    deck = os.path.relpath(root / BENCHES / f"{run.deck}.sp", folder)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        try:
            proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=fh, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError:
            run.status, run.reason = "failed", "ngspice not found on PATH"
            return run
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    if proc.returncode != 0:
        run.status, run.reason = "failed", f"ngspice exit {proc.returncode} (see {log})"
        return run
    try:
        out = read(log)
        out.need_cycles(run.ncyc, "e_in_nj", "p_uw", "vrect_v", "de_store_nj")
        out.need(*(("n_state", "n_flip", "n_dlv") if run.deck == "flip" else ("n_on",)))
    except ReadoutError as err:
        run.status, run.reason = "failed", str(err)
        return run
    run.figures = dict(out.figures)
    last = out.cycles[-1]
    run.figures.update(p_uw=last["p_uw"], vrect_v=last["vrect_v"])
    run.cycles = out.cycles
    run.status = "ok"
    return run


def run_all(runs: list[Run], jobs: int, root: Path, label: str) -> None:
    """Run every deck, jobs at once, printing a line as each ends."""
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(execute, r, root): r for r in runs}
        for k, fut in enumerate(as_completed(futures), start=1):
            r = fut.result()
            what = f"P {r.figures['p_uw']:.2f} uW" if r.status == "ok" else f"FAILED: {r.reason}"
            print(f"[{label} {k}/{len(runs)}] {r.name}: {r.cpu_s:.1f} CPU-s, {what}", flush=True)
    print(f"[{label}] {len(runs)} runs in {time.time() - t0:.0f} s", flush=True)


def save(runs: list[Run], skipped: list[str], spec: Spec, path: Path, meta: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    doc = {"spec": spec.path, "meta": meta, "skipped": skipped, "runs": [asdict(r) for r in runs]}
    path.write_text(json.dumps(doc, indent=1))


def load_results(path: Path) -> tuple[list[Run], list[str], dict]:
    try:
        doc = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SystemExit(f"timflip.study: {path}: no results; run `python3 -m timflip.study run` first") from None
    except json.JSONDecodeError as err:
        raise SystemExit(f"timflip.study: {path}: not a results file: {err}") from None
    return [Run(**r) for r in doc["runs"]], doc.get("skipped", []), doc.get("meta", {})


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="timflip.study", description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("run", "report"), help="run the study's decks, or write its report")
    ap.add_argument("--spec", default="spec/reference.toml", help="source case (default spec/reference.toml)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice runs at once, one thread each (default every available core)")
    ap.add_argument("--results", default=str(RUNS / "results.json"), help="results file of the runs")
    args = ap.parse_args(argv)
    root = Path.cwd()
    try:
        spec = load(args.spec)
    except SpecError as err:
        print(f"timflip.study: {err}", file=sys.stderr)
        return 1
    results = Path(args.results)
    if args.what == "run":
        src = root / "build" / "source" / "transducer.spice"
        Transducer.from_spec(spec).write(src)
        t0 = time.time()
        phase1 = plan_phase1(spec)
        run_all(phase1, args.jobs, root, "held")
        phase2, skipped = plan_phase2(spec, phase1)
        run_all(phase2, args.jobs, root, "load")
        meta = {"wall_s": round(time.time() - t0, 1), "jobs": args.jobs, "nproc": os.cpu_count(),
                "command": "python3 -m timflip.study run" + (f" --spec {args.spec}" if args.spec != "spec/reference.toml" else ""),
                "date": time.strftime("%Y-%m-%d")}
        save(phase1 + phase2, skipped, spec, results, meta)
    from timflip import study_report
    runs, skipped, meta = load_results(results)
    failed = study_report.write(spec, runs, skipped, meta, root / "doc")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
