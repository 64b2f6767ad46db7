"""Render bench templates, run one ngspice process per corner, and collect measured points."""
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
# Keys each bench echoes per point; a point missing any of them is a failed point.
BENCH_KEYS = {"rectifier_pce": ("pce", "vout", "ripple", "t_startup", "drift")}
SETTLE_DRIFT_PCT = 0.5      # Vout may move at most this much between the last two windows


@dataclass
class Point:
    """One operating point of a rectifier bench, with its transient timing."""
    id: str
    amp: float
    temp: float
    freq: float = 13.56e6
    load: float = 20e3
    settle_us: float = 10.0   # start-up is ~1-2 us; a slower start fails the drift check below, never passes
    cycles: int = 40          # measurement window: an integer number of settled cycles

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

    @property
    def ok(self):
        return not self.error


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCH_DIR)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def render(bench, corner, points, cell_path, cell_name, save_waves=False):
    try:
        tpl = _env.get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise FileNotFoundError(f"bench template {BENCH_DIR / (bench + '.sp.j2')} does not exist") from None
    pts = [dict(asdict(p), **p.timing()) for p in points]
    try:
        return tpl.render(title=f"{bench} {corner.name}", corner=corner, points=pts, cell_path=cell_path,
                          cell_name=cell_name, save_waves=save_waves)
    except jinja2.TemplateError as e:
        raise ValueError(f"bench template {tpl.filename} does not render: {e}") from e


def run_corner(bench, corner, points, run_dir, cell, cell_name):
    """One ngspice process for one corner: loads the corner's libraries once, runs every point."""
    name = f"{bench}_{corner.mos}_{corner.cap}"
    deck = render(bench, corner, points, str(Path(cell).resolve()), cell_name)
    rc, log = run_deck(deck, run_dir, name, timeout=120 + 60 * len(points))
    got = parse_results(Path(log).read_text(errors="replace"))
    deck_path = str(Path(run_dir) / f"{name}.sp")
    results = []
    for p in points:
        vals = got.get(p.id)
        missing = [k for k in BENCH_KEYS[bench] if not vals or vals.get(k) is None]
        if vals is None:
            err = f"no result (ngspice exit {rc}): simulation failed or did not converge"
        elif missing:
            err = f"measurement(s) {', '.join(missing)} failed (non-converged or unsettled waveform)"
        elif vals.get("drift", 0) > SETTLE_DRIFT_PCT:
            err = f"Vout not settled: drifts {vals['drift']:.2f} % between the last two windows"
        else:
            err = ""
        results.append(Result(bench, corner.name, p, {} if err else vals, err, deck_path, str(log)))
    return results


def run_set(bench, jobs, cell, cell_name, run_dir=None, n_jobs=None, progress=print):
    """Run {corner: [points]} in parallel, one ngspice per corner; print progress as decks finish."""
    run_dir = Path(run_dir or BUILD / "runs" / time.strftime("%Y%m%d-%H%M%S"))
    n_jobs = n_jobs or os.cpu_count() or 1
    results = []
    t_start = time.time()
    with ThreadPoolExecutor(max_workers=n_jobs) as ex:
        futs = {ex.submit(run_corner, bench, c, pts, run_dir, cell, cell_name): c for c, pts in jobs.items()}
        for i, fut in enumerate(as_completed(futs), 1):
            res = fut.result()
            bad = sum(not r.ok for r in res)
            progress(f"[{i}/{len(futs)}] {bench} {futs[fut].name}: {len(res)} points, {bad} failed "
                     f"({time.time() - t_start:.0f} s)")
            results += res
    return results, run_dir
