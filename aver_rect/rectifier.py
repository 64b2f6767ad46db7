"""The rectifier's checks: bench points from the spec, corner runs, sweeps, device I-V, Monte Carlo."""
import csv
import json
import math
from pathlib import Path

from . import ROOT
from .bench import PCE_KEYS, Point, run_corner, run_mc_chunk, run_parallel, new_run_dir, render
from .cells import rectifier_sizes
from .check import evaluate, format_verdict, format_yield, in_condition, seed_yield  # noqa: F401
from .corners import TYPICAL, TEMPS_C
from .ngspice import run_deck, parse_results
from .spec import load_spec

SPEC = ROOT / "spec" / "rectifier.yaml"
CELL = ROOT / "cells" / "rectifier.spice"
BENCH = "rectifier_pce"
SWEEP_AMPS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)
SWEEP_LOADS = (5e3, 10e3, 20e3, 50e3, 100e3, 200e3)
SWEEP_FREQS = tuple(13.56e6 * k for k in (0.5, 0.75, 1.0, 1.25, 1.5))
MC_POINTS = (1.5, 3.0)       # amplitudes simulated in every Monte Carlo run (27 C, brief's load/frequency)


def _pid(**kv):
    return "_".join(f"{k}{v:g}" for k, v in kv.items()).replace("-", "m").replace(".", "p").replace("+", "")


def make_point(spec, amp, temp, sweep="spec", freq=None, load=None):
    """A point with the brief's setup unless told otherwise; long RC loads get a longer settle window."""
    freq = freq or spec.setup["frequency_Hz"]
    load = load or spec.setup["load_ohm"]
    tau_us = load * spec.setup["load_cap_F"] * 1e6
    nominal = freq == spec.setup["frequency_Hz"] and load == spec.setup["load_ohm"]
    # a sweep point at the brief's setup is the spec point itself: same id, simulated once
    pid = _pid(a=amp, t=temp) + ("" if nominal else "_" + _pid(f=freq / 1e6, r=load / 1e3))
    return Point(id=pid, amp=amp, temp=temp, freq=freq, load=load, settle_us=max(10.0, 6 * tau_us),
                 sweep=sweep)


def corner_points(spec, corner, temps=None, sweeps=True, amps=SWEEP_AMPS, loads=SWEEP_LOADS, freqs=SWEEP_FREQS):
    """[Point] of one corner: the spec rows' points, plus the characterisation sweeps when asked.

    Amplitude sweeps run at every corner and temperature; load and frequency sweeps at the typical corner
    and 27 C (or the first temperature asked for)."""
    pts = {}
    for row in spec.figures():
        if row.bench != BENCH:
            continue
        if row.condition.get("corners", "typical") == "typical" and corner != TYPICAL:
            continue
        for t in row.condition.get("temps_C", [27]):
            if temps is None or t in temps:
                for a in row.condition["amplitude_V"]:
                    p = make_point(spec, a, t)
                    pts[p.id] = p
    if sweeps:
        for t in (temps or TEMPS_C):
            for a in amps:
                p = make_point(spec, a, t, sweep="amp")
                pts.setdefault(p.id, p)
        if corner == TYPICAL:
            t0 = 27 if temps is None or 27 in temps else temps[0]
            for r in loads:
                p = make_point(spec, 1.5, t0, sweep="load", load=r)
                pts.setdefault(p.id, p)
            for f in freqs:
                p = make_point(spec, 1.5, t0, sweep="freq", freq=f)
                pts.setdefault(p.id, p)
    # the start-up waveform of the typical corner at the brief's nominal point, for the datasheet
    for p in pts.values():
        p.waves = corner == TYPICAL and p.sweep == "spec" and p.amp == 1.5 and p.temp == 27
    return list(pts.values())


def run(plan=((TYPICAL, None),), n_jobs=None, run_dir=None, cell=None, sweeps=False, stress=True,
        progress=print, **sweep_kw):
    """Run the rectifier corner benches over plan = [(corner, temps or None for the spec's)].

    Returns (verdicts, results, run_dir)."""
    spec = load_spec(SPEC)
    cell = Path(cell or ROOT / spec.cell)
    jobs = {c: corner_points(spec, c, temps, sweeps, **sweep_kw) for c, temps in plan}
    jobs = {c: pts for c, pts in jobs.items() if pts}
    run_dir = new_run_dir(run_dir, "rectifier")
    n = sum(len(p) for p in jobs.values())
    progress(f"rectifier: {n} points over {len(jobs)} corner deck(s), cell {cell}, run folder {run_dir}")
    tasks = [(f"{BENCH} {c.name}", run_corner, (BENCH, c, pts, run_dir, cell, "rectifier", stress))
             for c, pts in jobs.items()]
    results = run_parallel(tasks, n_jobs, progress)
    write_tables(results, run_dir / "results")
    return evaluate_results(results, spec), results, run_dir


def evaluate_results(results, spec=None):
    return evaluate(spec or load_spec(SPEC), results, {BENCH})


def report(verdicts):
    return "\n".join(format_verdict(v) for v in verdicts)


def write_tables(results, stem):
    """Every point as JSON and CSV (stem.json, stem.csv)."""
    rows = [r.row() for r in results]
    Path(f"{stem}.json").write_text(json.dumps(rows, indent=1))
    keys = list(dict.fromkeys(k for r in rows for k in r))
    with open(f"{stem}.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=keys)
        w.writeheader()
        w.writerows(rows)


# ------------------------------------------------------------------ device I-V (reverse leakage vs on-resistance)
IV_GATES = (-0.5, -0.25, 0.0, 0.75, 1.5)
IV_V_ON, IV_V_REV = 0.1, 3.0


def run_device_iv(corners=(TYPICAL,), temps=TEMPS_C, run_dir=None, progress=print):
    """Forward R_on (|Vgs| = 1.5 V, |Vds| = 0.1 V) and reverse current (Vgs = -0.5 V, |Vds| = 3 V) per corner."""
    run_dir = new_run_dir(run_dir, "device_iv")
    sizes = rectifier_sizes()
    out = []
    for c in {c.mos: c for c in corners}.values():     # MOS devices only: one deck per MOS corner
        tag = f"iv_{c.mos}"
        deck = render("rectifier_device_iv", title=f"device I-V {c.mos}", corner=c, s=sizes, temps=list(temps),
                      gate_biases=IV_GATES, vds_min=-0.5, vds_max=3.0, vds_step=0.02, v_on=IV_V_ON,
                      v_rev=IV_V_REV, tag=tag)
        rc, log = run_deck(deck, run_dir, f"rectifier_device_iv_{c.mos}")
        got = parse_results(Path(log).read_text(errors="replace"))
        for t in temps:
            on = got.get(_iv_tag(t, max(IV_GATES)), {})
            rev = got.get(_iv_tag(t, min(IV_GATES)), {})
            vals = [on.get("n_lo"), on.get("p_lo"), rev.get("n_hi"), rev.get("p_hi")]
            rec = dict(corner=c.mos, temp=t, log=str(log), error="")
            if rc != 0 or any(v is None for v in vals):
                rec["error"] = f"device I-V failed (ngspice exit {rc}); see {log}"
            else:
                rec.update(ron_n=IV_V_ON / vals[0], ron_p=IV_V_ON / abs(vals[1]), irev_n=abs(vals[2]),
                           irev_p=abs(vals[3]))
            out.append(rec)
        progress(f"device I-V {c.mos}: {len(temps)} temperatures ({'ok' if rc == 0 else 'FAILED'})")
    return out, run_dir


def _iv_tag(t, vg):
    return f"t{t:g}_vg{vg:g}"


# ------------------------------------------------------------------ Monte Carlo
def run_mc(n_runs, n_jobs=None, run_dir=None, cell=None, progress=print, temp=27):
    """Fixed-seed Monte Carlo (mismatch at tt): n_runs runs, split in chunks of consecutive seeds."""
    spec = load_spec(SPEC)
    cell = Path(cell or ROOT / spec.cell)
    run_dir = new_run_dir(run_dir, f"mc{n_runs}")
    points = [make_point(spec, a, temp) for a in MC_POINTS]
    n_chunks = min(n_runs, 2 * (n_jobs or 8))
    size = math.ceil(n_runs / n_chunks)
    chunks = [list(range(i, min(i + size, n_runs))) for i in range(0, n_runs, size)]
    progress(f"Monte Carlo: {n_runs} runs × {len(points)} points in {len(chunks)} decks, run folder {run_dir}")
    tasks = [(f"MC runs {c[0]}-{c[-1]}", run_mc_chunk, (c, points, run_dir, cell, "rectifier")) for c in chunks]
    results = run_parallel(tasks, n_jobs, progress)
    write_tables(results, run_dir / "mc")
    return mc_yield(spec, results), results, run_dir


def mc_yield(spec, results):
    """Yield = fraction of runs meeting every row that applies to the MC points; failing seeds named."""
    rows = [r for r in spec.figures() if r.bench == BENCH and r.measure in PCE_KEYS]   # what MC measures

    def failures(res):
        return [f"{row.id} = {res.values[row.measure]:.4g} {row.unit} at {res.point.amp:g} V" for row in rows
                if in_condition(row, res, spec.setup, any_corner=True) and not row.passes(res.values[row.measure])]
    return seed_yield(results, failures)
