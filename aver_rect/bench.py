"""Render bench templates, run one ngspice process per corner (or Monte Carlo chunk), collect points."""
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, asdict
from pathlib import Path

import jinja2

from . import ROOT, BUILD
from .ngspice import run_deck, parse_results

BENCH_DIR = ROOT / "benches"
# Keys a point must echo; a point missing any of them is a failed point.
PCE_KEYS = ("pce", "vout", "ripple", "t_startup", "drift")
STRESS_KEYS = ("n_vgs", "n_vds", "p_vgs", "p_vds", "vgd", "stress")
SETTLE_DRIFT_PCT = 0.5      # Vout may move at most this much between the last two windows
MC_SEED0 = 1000             # Monte Carlo run k uses seed MC_SEED0 + k


@dataclass
class Point:
    """One operating point of a rectifier bench, with its transient timing."""
    id: str
    amp: float
    temp: float
    freq: float = 13.56e6
    load: float = 20e3
    settle_us: float = 10.0   # start-up is ~1-2 us; a slower start fails the drift check, never passes
    cycles: int = 40          # measurement window: an integer number of settled cycles
    sweep: str = "spec"       # which table the point belongs to: spec, amp, load, freq
    waves: bool = False       # also write the waveform (start-up plot)

    def timing(self):
        period = 1.0 / self.freq
        n_settle = math.ceil(self.settle_us * 1e-6 / period)
        t0 = n_settle * period
        t1 = t0 + self.cycles * period
        return dict(tstep=period / 200, t0=t0, t1=t1, tp=t0 - self.cycles * period, tstop=t1)


@dataclass
class Result:
    bench: str
    corner: str
    point: Point
    values: dict            # measured figures; empty when the point failed
    error: str              # '' when the point is good
    deck: str
    log: str
    seed: int = None        # Monte Carlo seed, None for corner runs

    @property
    def ok(self):
        return not self.error

    def row(self):
        """Flat record for CSV/JSON tables."""
        return dict(bench=self.bench, corner=self.corner, seed=self.seed, **asdict(self.point), **self.values,
                    error=self.error, deck=self.deck, log=self.log)


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCH_DIR)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def render(bench, **context):
    try:
        tpl = _env.get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise FileNotFoundError(f"bench template {BENCH_DIR / (bench + '.sp.j2')} does not exist") from None
    try:
        return tpl.render(**context)
    except jinja2.TemplateError as e:
        raise ValueError(f"bench template {tpl.filename} does not render: {e}") from e


def _points_ctx(points):
    return [dict(asdict(p), **p.timing()) for p in points]


def judge(vals, keys, rc):
    """'' for a good point, else why it failed. A failed figure never becomes a number."""
    if vals is None:
        return f"no result (ngspice exit {rc}): simulation failed or did not converge"
    missing = [k for k in keys if vals.get(k) is None]
    if missing:
        return f"measurement(s) {', '.join(missing)} failed (non-converged or unsettled waveform)"
    if vals["drift"] > SETTLE_DRIFT_PCT:
        return f"Vout not settled: drifts {vals['drift']:.2f} % between the last two windows"
    return ""


def run_corner(bench, corner, points, run_dir, cell, cell_name, stress=True):
    """One ngspice process for one corner: loads the corner's libraries once, runs every point."""
    name = f"{bench}_{corner.mos}_{corner.cap}"
    deck = render(bench, title=f"{bench} {corner.name}", corner=corner, points=_points_ctx(points),
                  cell_path=str(Path(cell).resolve()), cell_name=cell_name, stress=stress)
    rc, log = run_deck(deck, run_dir, name, timeout=120 + 60 * len(points))
    got = parse_results(Path(log).read_text(errors="replace"))
    keys = PCE_KEYS + (STRESS_KEYS if stress else ())
    out = []
    for p in points:
        err = judge(got.get(p.id), keys, rc)
        out.append(Result(bench, corner.name, p, {} if err else got[p.id], err, str(Path(run_dir) / f"{name}.sp"),
                          str(log)))
    return out


def run_mc_chunk(runs, points, run_dir, cell, cell_name):
    """Monte Carlo runs `runs` (fixed seeds) in one ngspice process with the mismatch libraries."""
    name = f"rectifier_mc_{runs[0]:04d}_{runs[-1]:04d}"
    deck = render("rectifier_mc", title=name, points=_points_ctx(points), runs=list(runs), seed0=MC_SEED0,
                  cell_path=str(Path(cell).resolve()), cell_name=cell_name)
    rc, log = run_deck(deck, run_dir, name, timeout=120 + 60 * len(points) * len(runs))
    got = parse_results(Path(log).read_text(errors="replace"))
    out = []
    for k in runs:
        for p in points:
            tag = f"mc{k}_{p.id}"
            err = judge(got.get(tag), PCE_KEYS, rc)
            out.append(Result("rectifier_mc", "tt/typ mismatch", p, {} if err else got[tag], err,
                              str(Path(run_dir) / f"{name}.sp"), str(log), seed=MC_SEED0 + k))
    return out


def run_parallel(tasks, n_jobs=None, progress=print):
    """Run [(label, fn, args)] on a thread pool (each fn starts one ngspice); print progress as they end."""
    n_jobs = n_jobs or os.cpu_count() or 1
    results = []
    t_start = time.time()
    with ThreadPoolExecutor(max_workers=n_jobs) as ex:
        futs = {ex.submit(fn, *args): label for label, fn, args in tasks}
        for i, fut in enumerate(as_completed(futs), 1):
            res = fut.result()
            bad = sum(not r.ok for r in res)
            progress(f"[{i}/{len(futs)}] {futs[fut]}: {len(res)} points, {bad} failed "
                     f"({time.time() - t_start:.0f} s)")
            results += res
    return results


def new_run_dir(run_dir=None, tag="run"):
    return Path(run_dir) if run_dir else BUILD / "runs" / f"{time.strftime('%Y%m%d-%H%M%S')}-{tag}"
