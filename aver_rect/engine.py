"""One bench engine for every block: points from the spec, one ngspice per corner (or chunk), results judged.

A block is its spec (spec/<block>.yaml), its cells, its bench templates (benches/<bench>.sp.j2) and at most one
small module aver_rect/blocks/<block>.py for what is truly its own. The module may define:
  point_params(spec, bench, params) -> params   derived parameters of a point (transient timing, ...)
  extra_points(spec, corner, temps, sweeps)      {bench: [params]}: points beyond the rows' (sweeps, design checks)
  bench_context(spec)                            extra names for the bench templates (device sizes, ...)
  extra_verdicts(spec, results, verdicts)       design checks without a spec row, notes on rows
Everything else (corners, chunking, ngspice, retry, judging, Monte Carlo, yield) is here and shared.
"""
import csv
import hashlib
import importlib
import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2

from . import BUILD, rel
from .cells import flat_devices, stress_lets
from .check import RowVerdict, evaluate, in_condition, seed_yield, where
from .corners import TYPICAL, Corner
from .ngspice import cpu_seconds, first_error, ignored_line, parse_results, run_deck
from .points import Point, condition_params, make_point, point_id  # noqa: F401 (engine API)
from .spec import BENCH_DIR, SpecError, load_block_spec

RETRY_STEP_SCALE = 0.5       # a failed transient is re-simulated once with half the maximum step, and with the
                             # block's retry timing (point_params sees retry=True: e.g. a longer settle)
DECKS_PER_JOB = 6            # chunk points so that each core gets about this many decks (balance over model loads)


class RunError(ValueError):
    """Bad input to a run (an option or a combination the spec does not hold): one clear line."""


@dataclass(frozen=True)
class Block:
    name: str
    spec: object
    module: object = None

    def hook(self, name, default=None):
        return getattr(self.module, name, default) if self.module else default

    @property
    def cell(self):
        return self.spec.cell_path


def load_block(name):
    """The block's spec (validated, held against the freeze) and its own module, if it has one."""
    spec = load_block_spec(name)
    try:
        module = importlib.import_module(f"aver_rect.blocks.{spec.block}")
    except ModuleNotFoundError as e:
        if e.name != f"aver_rect.blocks.{spec.block}":
            raise
        module = None
    return Block(spec.block, spec, module)


@dataclass
class Result:
    bench: str
    corner: str
    point: Point
    values: dict            # measured figures; empty when the point failed
    error: str              # '' when the point is good
    deck: str
    log: str
    note: str = ""          # e.g. re-simulated with a smaller step, and why
    seed: int = None        # Monte Carlo seed, None for corner runs
    cpu: float = None       # CPU seconds of the deck's ngspice divided by its number of points
    fp: str = None          # fingerprint of the point's own deck and every netlist it includes (point_fingerprint)

    @property
    def ok(self):
        return not self.error

    def row(self):
        """Flat record for CSV/JSON tables."""
        row = dict(bench=self.bench, corner=self.corner, seed=self.seed, point=self.point.id)
        row.update((k, v) for k, v in self.point.params.items() if not isinstance(v, dict))
        row.update(self.values)
        row.update(error=self.error, note=self.note, cpu_s=self.cpu, deck=self.deck, log=self.log)
        return row


@dataclass
class Run:
    block: Block
    verdicts: list
    results: list
    run_dir: Path
    seconds: float = 0.0
    extra: list = field(default_factory=list)     # design checks without a spec row

    @property
    def passed(self):
        return all(v.passed for v in self.verdicts + self.extra if v.counts)


def plan_points(block, plan, extra=True, sweeps=False):
    """{(bench, corner): [Point]} for plan = [(Corner, temps or None for the rows')]."""
    spec = block.spec
    jobs = {}
    for corner, temps in plan:
        for row in spec.spice_rows():
            if not row.holds_corner(corner.name):
                continue
            pts = jobs.setdefault((row.bench, corner), {})
            for params in condition_params(spec, row.bench, row.condition, temps):
                p = make_point(block, row.bench, params)
                pts.setdefault(p.id, p)
        more = block.hook("extra_points")
        if extra and more:
            for bench, plist in more(spec, corner, temps, sweeps).items():
                pts = jobs.setdefault((bench, corner), {})
                for params in plist:
                    p = make_point(block, bench, params)
                    pts.setdefault(p.id, p)
    # a bench that runs after another needs that bench's point of the same parameters (same id)
    for (bench, corner), pts in list(jobs.items()):
        after = spec.benches[bench].after
        if after:
            dep = jobs.setdefault((after, corner), {})
            for p in pts.values():
                q = make_point(block, after, {k: v for k, v in p.base.items() if k in spec.benches[after].params
                                               or k == "temp"})
                dep.setdefault(q.id, q)
    return {k: list(v.values()) for k, v in jobs.items() if v}


# ---------------------------------------------------------------- decks
_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCH_DIR)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def render(block, bench, corner, points, cell, runs=(None,), step_scale=1.0, prior=None, **extra):
    """The deck text of one bench for one corner and its points (runs: Monte Carlo run numbers, or None)."""
    try:
        tpl = _env.get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise SpecError(f"bench template {BENCH_DIR / (bench + '.sp.j2')} does not exist") from None
    mc = runs != (None,)
    top = cell_top(cell, block.name)
    ctx = dict(title=f"{block.name} {bench} {corner.name}" + (" mismatch" if mc else ""), block=block.name,
               corner=corner, corner_libs=corner.libs(block.spec.libraries, mismatch=mc), runs=list(runs),
               seed0=block.spec.monte_carlo.get("seed0", 0), points=[dict(p.params, id=p.id) for p in points],
               cell_path=str(Path(cell).resolve()), cell_name=top, setup=block.spec.setup,
               step_scale=step_scale, prior=prior or {},
               device_stress=lambda nets: stress_lets(flat_devices(cell, top, nets)))
    ctx.update((block.hook("bench_context") or (lambda spec: {}))(block.spec))
    ctx.update(extra)
    try:
        return tpl.render(**ctx)
    except jinja2.TemplateError as e:
        raise SpecError(f"bench template {tpl.filename} does not render: {e}") from e


def cell_top(cell, name):
    """The subckt a bench instantiates: the block's own name, or a variant file's name (cells/cascade_sub.spice)."""
    text = Path(cell).read_text(errors="replace").lower()
    return name if f".subckt {name.lower()} " in text else Path(cell).stem


def deck_fingerprint(text):
    """sha256 of a deck and, recursively, of every file it .include's: what the point's figures depend on besides
    ngspice and the PDK (a changed netlist, bench or timing changes the fingerprint)."""
    h = hashlib.sha256(text.encode())
    seen, todo = set(), [(text, None)]
    while todo:
        body, here = todo.pop()
        for inc in re.findall(r"^\s*\.include\s+(\S+)", body, re.M | re.I):
            f = Path(inc.strip("'\"")) if here is None else here / inc.strip("'\"")
            f = f.resolve()
            if f in seen:
                continue
            seen.add(f)
            sub = f.read_text(errors="replace") if f.is_file() else "<missing>"
            h.update(f"\n<<{f}>>\n{sub}".encode())
            todo.append((sub, f.parent))
    return h.hexdigest()


def point_fingerprint(block, bench, corner, p, cell, run=None, prior=None):
    """The fingerprint of one point as it would be simulated alone now (MC: with its run's seed)."""
    return deck_fingerprint(render(block, bench, corner, [p], cell, (run,), 1.0, prior and {p.id: prior}))


def judge(bench, vals, log_text, rc):
    """'' for a good point, else why it failed. A failed figure never becomes a number."""
    cause = first_error(log_text)
    cause = f": ngspice says '{cause}'" if cause else ""
    if vals is None:
        return f"no result (ngspice exit {rc}){cause or ': the log holds no error line'}"
    skipped = ignored_line(log_text)
    if skipped:
        return f"ngspice skipped part of the netlist: '{skipped}'"

    def broken(c):
        v = vals.get(c["key"])
        return v is not None and (("min" in c and v < c["min"]) or ("max" in c and v > c["max"]))
    # a dead output is named as such before the measurements it makes impossible
    for c in bench.checks:
        if broken(c):
            return c["fail"].format(value=vals[c["key"]])
    # 'nan' or 'inf' in the echo is a measurement ngspice could not make: a failed figure, never a number
    missing = [k for k in bench.keys if vals.get(k) is None or not math.isfinite(vals[k])]
    if missing:
        return f"measurement(s) {', '.join(missing)} failed{cause}"
    for end, stop, what in (("t_end", "t_stop", "transient"), ("v_end", "v_stop", "sweep")):
        if end in vals and stop in vals and vals[end] < vals[stop] - 1e-5 * abs(vals[stop]):
            return f"{what} aborted at {vals[end]:.4g} of {vals[stop]:.4g}{cause}"
    return ""


def run_deck_points(block, bench, corner, points, run_dir, cell, name, runs=(None,), step_scale=1.0, prior=None):
    """One ngspice process: one model load, every (run,) point of the deck; one Result per (run, point).
    prior: {point id: Result} of the bench this one runs after (its figures reach the template as `prior`)."""
    b = block.spec.benches[bench]
    if b.after:
        ready, out = [], []
        for p in points:
            r = (prior or {}).get(p.id)
            if r is not None and r.ok:
                ready.append(p)
            else:
                why = r.error if r is not None else "not simulated"
                out.append(Result(bench, corner.name, p, {}, f"needs {b.after} at the same point, which failed: {why}",
                                  "", ""))
        if not ready:
            return out
        points = ready
    else:
        out = []
    deck = render(block, bench, corner, points, cell, runs, step_scale,
                  {p.id: prior[p.id].values for p in points} if b.after else None)
    rc, log = run_deck(deck, run_dir, name, timeout=900 + 1200 * len(points) * len(runs))
    text = Path(log).read_text(errors="replace")
    got = parse_results(text)
    mc = runs != (None,)
    seed0 = block.spec.monte_carlo.get("seed0", 0)
    cpu = cpu_seconds(text)
    cpu = cpu / (len(points) * len(runs)) if cpu is not None else None
    for run in runs:
        for p in points:
            tag = f"mc{run}_{p.id}" if mc else p.id
            vals = got.get(tag)
            err = judge(b, vals, text, rc)
            out.append(Result(bench, corner.name + (" mismatch" if mc else ""), p,
                              {} if err else {k: vals[k] for k in vals}, err, str(Path(run_dir) / f"{name}.sp"),
                              str(log), seed=seed0 + run if mc else None, cpu=cpu,
                              fp=point_fingerprint(block, bench, corner, p, cell, run,
                                                   prior[p.id].values if b.after else None)))
    # a deck ngspice could not even read (exit code, no result at all) is not a convergence problem: no retry
    if b.transient and step_scale == 1.0 and (rc == 0 or got):
        out = _retry(block, bench, corner, out, run_dir, cell, name, runs, prior)
    return out


def _retry(block, bench, corner, results, run_dir, cell, name, runs, prior=None):
    """Re-simulate each failed transient point once, alone, with a smaller step; say so in the result."""
    mc = runs != (None,)
    out = []
    for r in results:
        if r.ok or not r.deck:          # no deck: a prerequisite failed, nothing to re-simulate
            out.append(r)
            continue
        run = (r.seed - block.spec.monte_carlo["seed0"]) if mc else None
        p = make_point(block, bench, dict(r.point.base, retry=True))
        again = run_deck_points(block, bench, corner, [p], run_dir, cell,
                                f"{name}_retry_{('mc%d_' % run) if mc else ''}{r.point.id}", (run,),
                                RETRY_STEP_SCALE, prior)[0]
        # the figures are the retry's, made from this point by the retry rule: the point keeps its fingerprint
        out.append(replace(again, point=r.point, fp=r.fp,
                           note=f"re-simulated with {RETRY_STEP_SCALE:g}× the maximum step"
                                f"{' and ' + p.retry_note if 'retry_note' in p.params else ''} after: {r.error}"))
    return out


def chunks(jobs, n_jobs):
    """Split each (bench, corner) list of points so that all cores are busy; one model load per chunk."""
    total = sum(len(p) for p in jobs.values())
    size = max(1, math.ceil(total / (DECKS_PER_JOB * n_jobs)))
    out = []
    for (bench, corner), pts in jobs.items():
        parts = [pts[i:i + size] for i in range(0, len(pts), size)]
        for k, part in enumerate(parts):
            out.append((bench, corner, part, f"{bench}_{corner.tag}" + (f"_p{k}" if len(parts) > 1 else "")))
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
            retried = sum(bool(r.note) for r in res)
            progress(f"[{i}/{len(futs)}] {futs[fut]}: {len(res)} points, {bad} failed"
                     + (f", {retried} re-simulated" if retried else "") + f" ({time.time() - t_start:.0f} s)")
            results += res
    return results


def wave_file(run_dir, r, what):
    """A waveform a corner deck wrote for Result r (`wrdata {{ corner.tag }}_{{ p.id }}_<what>.txt`): the corner is in
    the name because every corner's deck of a run writes into the same folder with the same point ids."""
    return Path(run_dir) / f"{r.corner.replace('/', '_')}_{r.point.id}_{what}.txt"


def new_run_dir(run_dir, block, what):
    d = Path(run_dir) if run_dir else BUILD / "runs" / f"{time.strftime('%Y%m%d-%H%M%S')}-{block}-{what}"
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_tables(results, stem):
    """Every point as JSON and CSV (stem.json, stem.csv), and whole (stem.points.json: parameters, figures,
    fingerprint) for load_results."""
    rows = [r.row() for r in results]
    Path(f"{stem}.json").write_text(json.dumps(rows, indent=1))
    Path(f"{stem}.points.json").write_text(json.dumps(
        [dict(bench=r.bench, corner=r.corner, id=r.point.id, params=r.point.params, base=r.point.base,
              values=r.values, error=r.error, deck=r.deck, log=r.log, note=r.note, seed=r.seed, cpu=r.cpu, fp=r.fp)
         for r in results], indent=0))
    keys = list(dict.fromkeys(k for r in rows for k in r))
    with open(f"{stem}.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=keys)
        w.writeheader()
        w.writerows(rows)


# ---------------------------------------------------------------- runs
def check_temps(spec, temps):
    """Temperatures asked for on the command line must be ones the rows hold."""
    if temps is None:
        return
    held = sorted({t for r in spec.spice_rows() for t in r.condition.get("temps_C", [27.0])})
    bad = [t for t in temps if t not in held]
    if bad:
        raise RunError(f"--temps {','.join(f'{t:g}' for t in bad)}: no row of {rel(spec.path)} is held there "
                       f"(its rows hold {', '.join(f'{t:g}' for t in held)} °C)")


def run(block, plan=((TYPICAL, None),), n_jobs=None, run_dir=None, cell=None, sweeps=False, extra=True,
        progress=print, benches=None):
    """Run the block's benches over plan = [(Corner, temps or None for the rows')]; judge every row.

    benches: only these benches (None: all). Returns a Run."""
    t0 = time.time()
    if isinstance(block, str):
        block = load_block(block)
    for _, temps in plan:
        check_temps(block.spec, temps)
    cell = Path(cell or block.cell)
    if not cell.is_file():
        raise RunError(f"cell netlist {cell} does not exist")
    jobs = plan_points(block, plan, extra=extra, sweeps=sweeps)
    if benches is not None:
        jobs = {k: v for k, v in jobs.items() if k[0] in benches}
    run_dir = new_run_dir(run_dir, block.name, "run")
    n_jobs = n_jobs or os.cpu_count() or 1
    later = {k: v for k, v in jobs.items() if block.spec.benches[k[0]].after}
    first = {k: v for k, v in jobs.items() if k not in later}
    tasks = [(f"{name} ({len(pts)} points)", run_deck_points, (block, bench, corner, pts, run_dir, cell, name))
             for bench, corner, pts, name in chunks(first, n_jobs)]
    progress(f"{block.name}: {sum(len(p) for p in jobs.values())} points in {len(tasks)} deck(s) over "
             f"{len({c for _, c in jobs})} corner(s), cell {rel(cell)}, run folder {rel(run_dir)}"
             + (f"; then {sum(len(p) for p in later.values())} point(s) of {', '.join(sorted({b for b, _ in later}))}"
                if later else ""))
    results = run_parallel(tasks, n_jobs, progress)
    if later:       # benches that run after another: each deck gets the prerequisite's results of its corner
        done = {}
        for r in results:
            done.setdefault((r.bench, r.corner), {})[r.point.id] = r
        tasks = [(f"{name} ({len(pts)} points)", run_deck_points,
                  (block, bench, corner, pts, run_dir, cell, name, (None,), 1.0,
                   done.get((block.spec.benches[bench].after, corner.name), {})))
                 for bench, corner, pts, name in chunks(later, n_jobs)]
        results += run_parallel(tasks, n_jobs, progress)
    results.sort(key=lambda r: (r.bench, r.corner, r.point.id))
    write_tables(results, run_dir / "results")
    return judged(block, results, run_dir, time.time() - t0)


def judged(block, results, run_dir, seconds):
    """A Run: every row of the block judged on results, and the block's own design checks."""
    verdicts = evaluate(block.spec, results)
    extra_v = (block.hook("extra_verdicts") or (lambda spec, res, verdicts: []))(block.spec, results, verdicts)
    return Run(block, verdicts, results, run_dir, seconds, extra_v)


# ---------------------------------------------------------------- results of an earlier run
def load_results(path):
    """The Results an earlier run wrote whole (write_tables: <stem>.points.json)."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such results file (a run folder of this kit version holds results.points.json "
                       f"or mc.points.json)")
    return [Result(d["bench"], d["corner"], Point(d["bench"], d["id"], d["params"], d["base"]), d["values"],
                   d["error"], d["deck"], d["log"], d["note"], d["seed"], d["cpu"], d["fp"])
            for d in json.loads(path.read_text())]


def _reuse(block, want, stored, where_from):
    """[Result] for want = [(key, bench, Corner, Point, run, prior values)] from stored {key: Result}. Refused,
    naming the points, unless every point is there with the fingerprint it has now: the same deck and the same
    included netlists, so the figures are the ones a new simulation would give."""
    out, bad = [], []
    for key, bench, corner, p, run, prior in want:
        r = stored.get(key)
        if r is None:
            bad.append(f"{bench} {corner.name} {p.id}" + (f" run {run}" if run is not None else "") + ": not in it")
        elif r.fp != point_fingerprint(block, bench, corner, p, block.cell, run, prior):
            bad.append(f"{bench} {corner.name} {p.id}" + (f" run {run}" if run is not None else "")
                       + ": its deck or an included netlist differs from the run's")
        else:
            out.append(r)
    if bad:
        raise RunError(f"cannot reuse {rel(where_from)}: {len(bad)} of {len(want)} points differ, e.g. "
                       + "; ".join(bad[:4]) + " — simulate them again (leave out the reuse option)")
    return out


def reuse_run(block, plan, run_dir, sweeps=False):
    """The Run of `plan` from an earlier run's folder instead of simulating it again (see _reuse)."""
    if isinstance(block, str):
        block = load_block(block)
    stored = {(r.bench, r.corner, r.point.id): r for r in load_results(Path(run_dir) / "results.points.json")}
    want = []
    for (bench, corner), pts in plan_points(block, plan, sweeps=sweeps).items():
        after = block.spec.benches[bench].after
        for p in pts:
            prior = stored.get((after, corner.name, p.id)) if after else None
            want.append(((bench, corner.name, p.id), bench, corner, p, None, prior.values if prior else None))
    results = _reuse(block, want, stored, run_dir)
    results.sort(key=lambda r: (r.bench, r.corner, r.point.id))
    return judged(block, results, Path(run_dir), 0.0)


def reuse_mc(block, n_runs, run_dir):
    """run_mc's (yield, results, run_dir) for runs 0..n_runs-1 from an earlier Monte Carlo folder (see _reuse)."""
    if isinstance(block, str):
        block = load_block(block)
    seed0, bench = block.spec.monte_carlo["seed0"], block.spec.monte_carlo["bench"]
    stored = {(r.seed, r.point.id): r for r in load_results(Path(run_dir) / "mc.points.json")}
    want = [((seed0 + run, p.id), bench, TYPICAL, p, run, None) for run in range(n_runs) for p in mc_points(block)]
    results = _reuse(block, want, stored, run_dir)
    return mc_yield(block.spec, results), results, Path(run_dir)


def mc_points(block):
    spec = block.spec
    mc = spec.monte_carlo
    if not mc:
        raise RunError(f"{rel(spec.path)}: no 'monte_carlo' section: this block has no Monte Carlo")
    return [make_point(block, mc["bench"], prm) for prm in condition_params(spec, mc["bench"], mc["condition"])]


def run_mc(block, n_runs, n_jobs=None, run_dir=None, cell=None, progress=print, first=0):
    """Fixed-seed Monte Carlo (the PDK's mismatch sections at the typical corner): runs first..first+n_runs-1
    use seeds seed0 + k (`setseed` right before `reset`), in chunks of consecutive runs, one ngspice each.

    Returns (yield dict, results, run_dir)."""
    if isinstance(block, str):
        block = load_block(block)
    if n_runs < 1:
        raise RunError(f"--runs {n_runs}: at least one Monte Carlo run")
    spec = block.spec
    cell = Path(cell or block.cell)
    points = mc_points(block)
    n_jobs = n_jobs or os.cpu_count() or 1
    run_dir = new_run_dir(run_dir, block.name, f"mc{n_runs}")
    runs = list(range(first, first + n_runs))
    size = math.ceil(n_runs / max(1, min(n_runs, DECKS_PER_JOB * n_jobs)))
    parts = [runs[i:i + size] for i in range(0, n_runs, size)]
    seed0 = spec.monte_carlo["seed0"]
    bench = spec.monte_carlo["bench"]
    progress(f"{block.name} Monte Carlo: {n_runs} runs (seeds {seed0 + runs[0]}…{seed0 + runs[-1]}) × "
             f"{len(points)} points in {len(parts)} decks, run folder {rel(run_dir)}")
    tasks = [(f"MC runs {c[0]}-{c[-1]}", run_deck_points,
              (block, bench, TYPICAL, points, run_dir, cell, f"{bench}_mc_{c[0]:04d}_{c[-1]:04d}", tuple(c)))
             for c in parts]
    results = run_parallel(tasks, n_jobs, progress)
    results.sort(key=lambda r: (r.seed, r.point.id))
    write_tables(results, run_dir / "mc")
    return mc_yield(spec, results), results, run_dir


def mc_yield(spec, results):
    """Yield = fraction of runs meeting every row whose condition holds the run's points (any corner scope);
    failing seeds and rows named; 95 % Wilson interval."""
    rows = [r for r in spec.spice_rows() if r.bench == spec.monte_carlo["bench"]]

    def failures(res):
        return [f"{row.id} = {res.values[row.measure]:.4g} {row.unit} at {where(spec, res.point, temp=False)}"
                for row in rows if in_condition(spec, row, res, any_corner=True)
                and not row.passes(res.values[row.measure])]
    y = seed_yield(results, failures)
    y.update(rows=sorted({row.id for row in rows for r in results if r.ok and in_condition(spec, row, r, True)}),
             retried=[f"seed {r.seed} {r.point.id}: {r.note}" for r in results if r.note])
    return y


__all__ = ["Block", "Point", "Result", "Run", "RunError", "RowVerdict", "load_block", "run", "run_mc", "render",
           "plan_points", "make_point", "where", "rel", "Corner"]
