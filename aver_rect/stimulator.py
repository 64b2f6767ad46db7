"""The stimulator's checks: build bench points from spec/stimulator.yaml, run them per corner, judge them.

Four benches, each a Jinja2 template rendered once per corner (one ngspice process, one model load, every
point of that corner in its control loop):
  stimulator_linearity   transient biphasic pulse, code_error (%) per code and VDD   -> row accuracy
  stimulator_charge      biphasic pulse + shorting, imbalance (%), residual voltage -> row charge_imbalance
  stimulator_quiescent   operating point, PD high, iq (uA, reference current included) -> row quiescent
  stimulator_compliance  DC sweep of the electrode voltage, v_comp per code (design check, no spec row)

    python -m aver_rect.stimulator [--corners typical|all|full|tt/typ/typ,ss/wcs/bcs] [--temps -40,27,125] [-j N]
    python -m aver_rect.stimulator mc [--runs 300] [-j N]            fixed-seed Monte Carlo (seeds 2000 + k)
    python -m aver_rect.stimulator datasheet [--runs 300] [-j N]     corners + MC -> docs/datasheet_stimulator.md

Accuracy and charge share one transient per point (stimulator_pulse, macros in benches/_stimulator_pulse.j2).
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, asdict, replace
from pathlib import Path

import jinja2

from . import ROOT, BUILD
from .corners import MOS_CORNERS, CAP_CORNERS, TEMPS_C
from .ngspice import run_deck, parse_results
from .check import format_yield, seed_yield
from .spec import load_spec

SPEC = ROOT / "spec" / "stimulator.yaml"
BENCH_DIR = ROOT / "benches"
CELL_NAME = "stimulator"
RES_CORNERS = ("typ", "bcs", "wcs")          # cornerRES.lib sections res_<name>

# Bench constants (the design's documented operating conditions; docs/stimulator_notes.md)
LSB_A = 5e-6                 # brief: 5 uA LSB
IREF_A = 1e-6                # reference current supplied by the bench into pin IREF (system: 1 uA +/-1 %)
R_EL, C_EL = 1e3, 10e-9      # brief: electrode model 1 kOhm in series with 10 nF (bench element)
T_PHASE = 50e-6              # pulse width of each phase
T_GAP = 10e-6                # interphase gap
TIMING = dict(edge=10e-9, pd_off=5e-6, c0=25e-6, settle=5e-6, step=0.5e-6)
TIMING.update(c1=TIMING["c0"] + T_PHASE)
TIMING.update(a0=TIMING["c1"] + T_GAP)
TIMING.update(a1=TIMING["a0"] + T_PHASE)
TIMING.update(s0=TIMING["a1"] + 5e-6)           # shorting starts 5 us after the anodic phase
TIMING.update(s1=TIMING["s0"] + 100e-6, pd_on=TIMING["s0"])

BENCH_KEYS = {
    "stimulator_linearity": ("code_error", "i_cath_uA", "i_anod_uA", "t_end"),
    "stimulator_charge": ("imbalance", "qc_nC", "qa_nC", "vres_mV", "vshort_mV", "t_end"),
    "stimulator_quiescent": ("iq",),
    "stimulator_compliance": ("v_comp", "err0", "v_end"),
}
# accuracy + charge on one transient per point (corner runs, Monte Carlo): results split back per bench
PULSE_BENCH = "stimulator_pulse"
PULSE_SPLIT = ("stimulator_linearity", "stimulator_charge")
BENCH_KEYS[PULSE_BENCH] = tuple(dict.fromkeys(BENCH_KEYS["stimulator_linearity"] + BENCH_KEYS["stimulator_charge"]))
COMPLIANCE_BENCH = "stimulator_compliance"
COMPLIANCE_ERR_PCT = 5.0
# A transient that aborts ("timestep too small", seen at node iref on phase edges in ~1 of 1000 points) is
# re-simulated once, alone, with a smaller maximum step; the result carries a note and the first log is kept.
RETRY_STEP = 0.4e-6
TRAN_BENCHES = ("stimulator_linearity", "stimulator_charge", "stimulator_pulse")
MAX_TRAN_POINTS = 30        # points per deck in corner runs (a corner's 90 points run as 3 decks)


@dataclass(frozen=True)
class StimCorner:
    """MOS / CAP / RES library sections loaded by one deck."""
    mos: str
    cap: str = "typ"
    res: str = "typ"

    @property
    def name(self):
        return f"{self.mos}/{self.cap}/{self.res}"

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise ValueError(f"unknown MOS corner '{self.mos}': cornerMOShv.lib has {', '.join(MOS_CORNERS)}")
        if self.cap not in CAP_CORNERS:
            raise ValueError(f"unknown CAP corner '{self.cap}': cornerCAP.lib has {', '.join(CAP_CORNERS)}")
        if self.res not in RES_CORNERS:
            raise ValueError(f"unknown RES corner '{self.res}': cornerRES.lib has {', '.join(RES_CORNERS)}")


TYPICAL = StimCorner("tt", "typ", "typ")
# The block holds no capacitor (the 10 nF is an ideal bench element), so the CAP corner cannot move it:
# "all" sweeps MOS x RES at cap typ; "full" adds the (redundant) CAP corners, 45 decks per bench.
ALL = tuple(StimCorner(m, "typ", r) for m in MOS_CORNERS for r in RES_CORNERS)
FULL = tuple(StimCorner(m, c, r) for m in MOS_CORNERS for c in CAP_CORNERS for r in RES_CORNERS)


def parse_corner(text):
    """'ss/wcs/bcs' (mos/cap/res), 'ss/wcs' (res typ) or 'ss' -> StimCorner."""
    parts = text.strip().split("/")
    if len(parts) > 3:
        raise ValueError(f"corner '{text}': expected mos[/cap[/res]]")
    return StimCorner(*parts)


def parse_corners(text):
    if text == "typical":
        return [TYPICAL]
    if text == "all":
        return list(ALL)
    if text == "full":
        return list(FULL)
    return [parse_corner(c) for c in text.split(",") if c.strip()]


@dataclass
class Point:
    id: str
    vdd: float
    code: int
    temp: float


@dataclass
class Result:
    bench: str
    corner: str
    point: Point
    values: dict
    error: str
    deck: str
    log: str
    note: str = ""
    seed: int = None        # Monte Carlo seed, None for corner runs

    @property
    def ok(self):
        return not self.error


def parse_codes(spec_codes):
    """'1-15' or [1, 2, 3] -> list of ints."""
    if isinstance(spec_codes, str):
        lo, _, hi = spec_codes.partition("-")
        return list(range(int(lo), int(hi or lo) + 1))
    return [int(c) for c in spec_codes]


def _pid(vdd, code, temp):
    return f"v{vdd:g}_c{code}_t{temp:g}".replace("-", "m").replace(".", "p")


def build_jobs(spec, corners, temps=None, benches=None, codes=None):
    """{(bench, corner): [Point]} from the rows' conditions (supply, codes, temperatures, corner scope).

    temps: None (the rows' temperatures), a list, or {corner: list} (short forms); codes: None or a subset.

    The compliance bench (no spec row) takes the accuracy row's conditions."""
    rows = [r for r in spec.figures()]
    acc = spec.row("accuracy")
    plan = [(r.bench, r.condition) for r in rows] + [(COMPLIANCE_BENCH, acc.condition)]
    jobs = {}
    for bench, cond in plan:
        if benches is not None and bench not in benches:
            continue
        for corner in corners:
            if cond.get("corners", "typical") == "typical" and corner != TYPICAL:
                continue
            pts = jobs.setdefault((bench, corner), {})
            row_codes = parse_codes(cond["codes"]) if "codes" in cond else [15]
            row_codes = [c for c in row_codes if codes is None or c in codes]
            for t in cond.get("temps_C", [27]):
                allowed = temps.get(corner) if isinstance(temps, dict) else temps
                if allowed is not None and t not in allowed:
                    continue
                for vdd in cond.get("supply_V", spec.setup["supply_V"]):
                    for code in row_codes:
                        pid = _pid(vdd, code, t)
                        pts[pid] = Point(pid, float(vdd), int(code), float(t))
    return {k: list(v.values()) for k, v in jobs.items() if v}


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCH_DIR)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def render(bench, corner, points, cell_path, cell_name=CELL_NAME, step=None, **extra):
    tpl = _env.get_template(f"{bench}.sp.j2")
    t = dict(TIMING, step=step) if step else TIMING
    return tpl.render(title=f"{bench} {corner.name}", corner=corner, points=[asdict(p) for p in points],
                      cell_path=str(cell_path), cell_name=cell_name, t=t, lsb=LSB_A, iref=IREF_A,
                      r_el=R_EL, c_el=C_EL, **extra)


def run_corner(bench, corner, points, run_dir, cell, part="", step=None):
    """One ngspice process for one bench and corner (or one part of its points); every point's keys must come
    back as numbers. Failed transient points are re-simulated once with RETRY_STEP (noted in the result)."""
    name = f"{bench}_{corner.mos}_{corner.cap}_{corner.res}{part}"
    deck = render(bench, corner, points, Path(cell).resolve(), step=step)
    rc, log = run_deck(deck, run_dir, name, timeout=120 + 10 * len(points))
    got = parse_results(Path(log).read_text(errors="replace"))
    deck_path = str(Path(run_dir) / f"{name}.sp")
    out = []
    for p in points:
        for b in (PULSE_SPLIT if bench == PULSE_BENCH else (bench,)):
            vals, err = _check(b, p, got.get(p.id), rc)
            out.append(Result(b, corner.name, p, vals, err, deck_path, str(log)))
    bad = {r.point.id: r for r in out if not r.ok}
    if bad and step is None and bench in TRAN_BENCHES:
        again = run_corner(bench, corner, [p for p in points if p.id in bad], run_dir, cell, part + "_retry",
                           step=RETRY_STEP)
        note = lambda r: (f"re-simulated with tstep {RETRY_STEP * 1e6:g} us after: {bad[r.point.id].error} "
                          f"(log {bad[r.point.id].log})")
        out = [r for r in out if r.point.id not in bad] + [replace(r, note=note(r)) for r in again]
    return out


def _check(bench, p, vals, rc):
    """(values restricted to the bench's keys, error text): missing, failed or aborted is an error, never a number."""
    if vals is None:
        return {}, f"no result (ngspice exit {rc}): simulation failed or did not converge"
    missing = [k for k in BENCH_KEYS[bench] if vals.get(k) is None]
    err = f"measurement(s) {', '.join(missing)} failed" if missing else ""
    err = err or _incomplete(bench, p, vals)
    return ({} if err else {k: vals[k] for k in vals if k in BENCH_KEYS[bench]}), err


def _incomplete(bench, p, vals):
    """An aborted analysis still lets ngspice measure on what it has: reject it by its end point."""
    if "t_end" in vals:
        want = TIMING["a1"] + 2e-6 if bench == "stimulator_linearity" else TIMING["s1"]
        want = TIMING["s1"] if bench in (PULSE_BENCH, "stimulator_mc") else want
        if vals["t_end"] < want * (1 - 1e-6):
            return f"transient aborted at {vals['t_end'] * 1e6:.3f} us (of {want * 1e6:g} us)"
    if "v_end" in vals and vals["v_end"] < p.vdd - 1e-3:
        return f"DC sweep aborted at {vals['v_end']:.3f} V (of {p.vdd:g} V)"
    return ""


def run_jobs(jobs, cell, run_dir, n_jobs=None, progress=print):
    n_jobs = n_jobs or os.cpu_count() or 1
    results = []
    t0 = time.time()
    # longest decks first so the pool drains evenly
    order = sorted(jobs.items(), key=lambda kv: -len(kv[1]) * (1 if "quiescent" in kv[0][0] else
                                                              20 if kv[0][0] == PULSE_BENCH else 10))
    with ThreadPoolExecutor(max_workers=n_jobs) as ex:
        futs = {}
        for (b, c), pts in order:
            # long transient decks are split (one model load per part) so the pool drains evenly
            size = MAX_TRAN_POINTS if b != "stimulator_quiescent" else len(pts)
            parts = [pts[i:i + size] for i in range(0, len(pts), size)]
            for k, part in enumerate(parts):
                futs[ex.submit(run_corner, b, c, part, run_dir, cell, f"_p{k}" if len(parts) > 1 else "")] = (b, c)
        for i, fut in enumerate(as_completed(futs), 1):
            b, c = futs[fut]
            res = fut.result()
            bad = sum(not r.ok for r in res)
            progress(f"[{i}/{len(futs)}] {b} {c.name}: {len(res)} points, {bad} failed ({time.time() - t0:.0f} s)")
            results += res
    return results


# ---------------------------------------------------------------- judging

@dataclass
class Verdict:
    name: str
    row_id: str
    unit: str
    limit: dict
    brief: dict
    value: float = None
    where: str = ""
    n_points: int = 0
    failures: list = None
    passed: bool = False
    extra: str = ""


def _in_condition(cond, res):
    p = res.point
    if cond.get("corners", "typical") == "typical" and res.corner != TYPICAL.name:
        return False
    if "temps_C" in cond and p.temp not in cond["temps_C"]:
        return False
    if "supply_V" in cond and not any(abs(p.vdd - v) < 1e-9 for v in cond["supply_V"]):
        return False
    return "codes" not in cond or p.code in parse_codes(cond["codes"])


def _where(res, with_code=True):
    p = res.point
    code = f"@code {p.code} " if with_code else "@"
    return f"{code}VDD {p.vdd:.1f} V {res.corner} {p.temp:g} °C"


def evaluate(spec, results):
    """One verdict per spec figure row (worst case over its points) plus the compliance design check."""
    out = []
    for row in spec.figures():
        mine = [r for r in results if r.bench == row.bench and _in_condition(row.condition, r)]
        v = Verdict(name=f"{row.id.replace('_', ' ')} ({row.measure.replace('_', ' ')})", row_id=row.id,
                    unit=row.unit, limit=row.limit, brief=row.brief, n_points=len(mine),
                    failures=[r for r in mine if not r.ok])
        good = [r for r in mine if r.ok]
        if good:
            worst = min(good, key=lambda r: row.margin(r.values[row.measure]))
            v.value = worst.values[row.measure]
            v.where = _where(worst, with_code="codes" in row.condition)
            if row.bench == "stimulator_charge":
                vres = max(good, key=lambda r: abs(r.values["vres_mV"]))
                vsh = max(good, key=lambda r: abs(r.values["vshort_mV"]))
                v.extra = (f"residual electrode voltage after the anodic phase: worst {vres.values['vres_mV']:+.3g} mV "
                           f"{_where(vres)}; after {(TIMING['s1'] - TIMING['s0']) * 1e6:g} us shorting: worst "
                           f"{vsh.values['vshort_mV']:+.3g} mV {_where(vsh)}")
        retried = [r for r in mine if r.note]
        if retried:
            v.extra = (v.extra + "\n    " if v.extra else "") + f"{len(retried)} point(s) re-simulated: " + "; ".join(
                f"{r.corner} {r.point.id}: {r.note}" for r in retried)
        v.passed = bool(good) and not v.failures and row.passes(v.value)
        out.append(v)
    # compliance: no spec row; each code must hold +/-5 % up to what 1 kOhm + 10 nF needs for T_PHASE
    mine = [r for r in results if r.bench == COMPLIANCE_BENCH]
    if mine:
        v = Verdict(name="compliance margin (v_comp - needed)", row_id="compliance (design check, no spec row)",
                    unit="V", limit={"min": 0.0}, brief={}, n_points=len(mine),
                    failures=[r for r in mine if not r.ok])
        good = [r for r in mine if r.ok]
        if good:
            def margin(r):
                vc = r.values["v_comp"] if r.values["err0"] < COMPLIANCE_ERR_PCT else 0.0
                return vc - needed_voltage(r.point.code)
            worst = min(good, key=margin)
            v.value = margin(worst)
            v.where = _where(worst)
            v.extra = (f"at that point v_comp {worst.values['v_comp']:.3f} V, needed "
                       f"{needed_voltage(worst.point.code):.3f} V (I*R + I*T/C, T = {T_PHASE * 1e6:g} us)")
        v.passed = bool(good) and not v.failures and v.value >= 0
        out.append(v)
    return out


def needed_voltage(code):
    """Electrode voltage at the end of one phase: I*R + I*T/C."""
    i = LSB_A * code
    return i * R_EL + i * T_PHASE / C_EL


def _bound(lim, unit):
    if not lim:
        return "—"
    if "min" in lim and "max" in lim and lim["min"] == -lim["max"]:
        return f"±{lim['max']:g} {unit}"
    parts = ([f"≥ {lim['min']:g}"] if "min" in lim else []) + ([f"≤ {lim['max']:g}"] if "max" in lim else [])
    return " and ".join(parts) + f" {unit}"


def format_verdict(v):
    value = "no result" if v.value is None else f"{v.value:.3g} {v.unit}"
    line = (f"{v.name} {v.where}   {value}   limit {_bound(v.limit, v.unit)}   brief {_bound(v.brief, v.unit)}"
            f"   {'PASS' if v.passed else 'FAIL'}   [{v.row_id}: {v.n_points} pts]")
    if v.extra:
        line += f"\n    {v.extra}"
    for r in v.failures or []:
        line += f"\n    FAILED {r.corner} {r.point.id}: {r.error}\n      deck {r.deck}\n      log  {r.log}"
    if v.n_points == 0:
        line += "\n    FAILED: no simulated point lies inside this row's condition"
    return line


def report(verdicts):
    return "\n".join(format_verdict(v) for v in verdicts)


def merge_pulse(jobs):
    """Where one corner asks the linearity and the charge bench for the same points, run one
    stimulator_pulse deck instead (one transient per point measures both; results come back per bench)."""
    out = dict(jobs)
    for (bench, corner), pts in jobs.items():
        if bench != PULSE_SPLIT[0]:
            continue
        other = jobs.get((PULSE_SPLIT[1], corner))
        if other is not None and [p.id for p in other] == [p.id for p in pts]:
            del out[(PULSE_SPLIT[0], corner)], out[(PULSE_SPLIT[1], corner)]
            out[(PULSE_BENCH, corner)] = pts
    return out


def run(corners=(TYPICAL,), temps=None, n_jobs=None, run_dir=None, cell=None, benches=None, codes=None,
        progress=print, merge=True):
    """Run the stimulator benches; returns (verdicts, results, run_dir)."""
    spec = load_spec(SPEC)
    cell = Path(cell or ROOT / spec.cell)
    run_dir = Path(run_dir or BUILD / "runs" / ("stimulator-" + time.strftime("%Y%m%d-%H%M%S")))
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs = build_jobs(spec, corners, temps, benches, codes)
    if merge:
        jobs = merge_pulse(jobs)
    n = sum(len(p) for p in jobs.values())
    n_decks = sum(1 if b == "stimulator_quiescent" else -(-len(p) // MAX_TRAN_POINTS) for (b, _), p in jobs.items())
    progress(f"stimulator: {n} points in {n_decks} deck(s) over {len(corners)} corner(s), cell {cell}")
    results = run_jobs(jobs, cell, run_dir, n_jobs, progress)
    verdicts = evaluate(spec, results)
    (run_dir / "results.json").write_text(json.dumps(
        [dict(bench=r.bench, corner=r.corner, point=asdict(r.point), values=r.values, error=r.error,
              deck=r.deck, log=r.log, note=r.note) for r in results], indent=1))
    return verdicts, results, run_dir


# ---------------------------------------------------------------- Monte Carlo (mismatch at tt, 27 C)

MC_BENCH = "stimulator_mc"
MC_SEED0 = 2000                 # run k uses seed MC_SEED0 + k
MC_TEMP = 27.0
# (VDD, code) per run: the LSB (largest relative mismatch: fewest devices against the reference; largest
# code-1 imbalance at 3.3 V) and full scale (largest systematic error, all branches, least headroom at 2.0 V)
# at both supply ends. Codes 2-14 are not in the MC (time): their branches hold more devices than the LSB.
MC_POINTS = ((3.3, 1), (2.0, 1), (3.3, 15), (2.0, 15))
MC_KEYS = BENCH_KEYS[PULSE_BENCH] + ("vr_mV",)
MC_ROWS = ("accuracy", "charge_imbalance")


def mc_points(points=MC_POINTS, temp=MC_TEMP):
    return [Point(_pid(v, c, temp), float(v), int(c), float(temp)) for v, c in points]


def run_mc_chunk(runs, points, run_dir, cell, seed0=MC_SEED0, name=None, step=None):
    """One ngspice process (one model load) for consecutive runs: setseed + reset per run. A failed (run, point)
    is re-simulated once, alone (same seed, so the same mismatch draw), with RETRY_STEP; the result is noted."""
    name = name or f"{MC_BENCH}_{runs[0]}_{runs[-1]}" + ("_retry" if step else "")
    tpl = _env.get_template(f"{MC_BENCH}.sp.j2")
    deck = tpl.render(title=f"{MC_BENCH} runs {runs[0]}-{runs[-1]}", runs=list(runs), seed0=seed0,
                      points=[asdict(p) for p in points], cell_path=str(Path(cell).resolve()), cell_name=CELL_NAME,
                      t=dict(TIMING, step=step) if step else TIMING, lsb=LSB_A, iref=IREF_A, r_el=R_EL, c_el=C_EL)
    rc, log = run_deck(deck, run_dir, name, timeout=120 + 15 * len(runs) * len(points))
    got = parse_results(Path(log).read_text(errors="replace"))
    out = []
    for k in runs:
        for p in points:
            vals = got.get(f"mc{k}_{p.id}")
            if vals is None:
                vals, err = {}, f"no result (ngspice exit {rc}): simulation failed or did not converge"
            else:
                missing = [key for key in MC_KEYS if vals.get(key) is None]
                err = (f"measurement(s) {', '.join(missing)} failed" if missing else "") or _incomplete(MC_BENCH, p, vals)
            out.append(Result("stimulator_mc", "tt mismatch", p, {} if err else vals, err,
                              str(Path(run_dir) / f"{name}.sp"), str(log), seed=seed0 + k))
    if step is None:
        for r in [r for r in out if not r.ok]:
            k = r.seed - seed0
            again = run_mc_chunk([k], [r.point], run_dir, cell, seed0, f"{MC_BENCH}_{k}_{r.point.id}_retry", RETRY_STEP)[0]
            out[out.index(r)] = replace(again, note=f"re-simulated with tstep {RETRY_STEP * 1e6:g} us after: {r.error} "
                                                    f"(log {r.log})")
    return out


def run_mc(n_runs, n_jobs=None, run_dir=None, cell=None, progress=print, seed0=MC_SEED0, points=None,
           first=0):
    """Fixed-seed Monte Carlo: runs first..first+n_runs-1 (seeds seed0 + k), chunks of consecutive runs, one
    ngspice per chunk in parallel. Returns (yield dict, results, run_dir)."""
    spec = load_spec(SPEC)
    cell = Path(cell or ROOT / spec.cell)
    n_jobs = n_jobs or os.cpu_count() or 1
    run_dir = Path(run_dir or BUILD / "runs" / (f"stimulator-mc{n_runs}-" + time.strftime("%Y%m%d-%H%M%S")))
    run_dir.mkdir(parents=True, exist_ok=True)
    points = points or mc_points()
    runs = list(range(first, first + n_runs))
    n_chunks = max(1, min(n_runs, 3 * n_jobs))
    size = -(-n_runs // n_chunks)
    chunks = [runs[i:i + size] for i in range(0, n_runs, size)]
    progress(f"stimulator Monte Carlo: {n_runs} runs (seeds {seed0 + runs[0]}…{seed0 + runs[-1]}) × {len(points)} "
             f"points in {len(chunks)} decks, run folder {run_dir}")
    results, t0 = [], time.time()
    with ThreadPoolExecutor(max_workers=n_jobs) as ex:
        futs = {ex.submit(run_mc_chunk, c, points, run_dir, cell, seed0): c for c in chunks}
        for i, fut in enumerate(as_completed(futs), 1):
            c = futs[fut]
            res = fut.result()
            progress(f"[{i}/{len(futs)}] MC runs {c[0]}-{c[-1]}: {sum(not r.ok for r in res)} failed "
                     f"({time.time() - t0:.0f} s)")
            results += res
    results.sort(key=lambda r: (r.seed, r.point.id))
    (run_dir / "mc_results.json").write_text(json.dumps(
        [dict(seed=r.seed, point=asdict(r.point), values=r.values, error=r.error, deck=r.deck, log=r.log, note=r.note)
         for r in results], indent=1))
    return mc_yield(spec, results), results, run_dir


def mc_yield(spec, results):
    """Yield = fraction of runs (seeds) meeting every accuracy and charge-balance row; failing seeds and rows
    named; 95 % Wilson interval. Same dict as the rectifier's (check.seed_yield)."""
    rows = [spec.row(r) for r in MC_ROWS]

    def failures(res):
        return [f"{row.id} = {res.values[row.measure]:+.3g} {row.unit} at code {res.point.code}, VDD {res.point.vdd:g} V"
                for row in rows if _point_in(row.condition, res.point) and not row.passes(res.values[row.measure])]
    y = seed_yield(results, failures)
    y.update(rows=[r.id for r in rows], retried=[f"seed {r.seed} {r.point.id}: {r.note}" for r in results if r.note])
    return y


def _point_in(cond, p):
    """A Monte Carlo point (tt with mismatch) inside a row's supply/code/temperature condition."""
    if "temps_C" in cond and p.temp not in cond["temps_C"]:
        return False
    if "supply_V" in cond and not any(abs(p.vdd - v) < 1e-9 for v in cond["supply_V"]):
        return False
    return "codes" not in cond or p.code in parse_codes(cond["codes"])


def format_mc_yield(y):
    s = format_yield(y).replace("Monte Carlo yield", f"Monte Carlo yield (rows {', '.join(y['rows'])})", 1)
    for note in y.get("retried", []):
        s += f"\n    re-simulated: {note}"
    return s


def mc_stats(results, key="code_error"):
    """{point id: (mean, sigma, distinct values, n)} of one measure over the seeds (sigma with ddof=1)."""
    import statistics
    out = {}
    for pid in dict.fromkeys(r.point.id for r in results):
        xs = [r.values[key] for r in results if r.point.id == pid and r.ok]
        if xs:
            out[pid] = (statistics.fmean(xs), statistics.stdev(xs) if len(xs) > 1 else 0.0, len(set(xs)), len(xs))
    return out


def mc_repeat(results, n_jobs=None, run_dir=None, cell=None, n_repeat=2, progress=print):
    """Re-run the first n_repeat seeds in a separate deck (other chunking); returns the largest |difference|
    over every measure (0.0 when the seeds repeat)."""
    seeds = sorted({r.seed for r in results})[:n_repeat]
    first = seeds[0] - MC_SEED0
    _, again, _ = run_mc(len(seeds), n_jobs, run_dir, cell, progress, first=first,
                         points=[p for p in dict((r.point.id, r.point) for r in results).values()])
    ref = {(r.seed, r.point.id): r.values for r in results}
    worst = 0.0
    for r in again:
        if not r.ok or not ref.get((r.seed, r.point.id)):
            return float("inf")
        worst = max(worst, max(abs(v - ref[(r.seed, r.point.id)][k]) for k, v in r.values.items()))
    return worst


def main_mc(argv):
    ap = argparse.ArgumentParser(prog="python -m aver_rect.stimulator mc")
    ap.add_argument("--runs", type=int, default=300)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    t0 = time.time()
    y, res, run_dir = run_mc(a.runs, a.jobs, a.run_dir)
    print(format_mc_yield(y))
    for pid, (m, s, d, n) in mc_stats(res).items():
        print(f"  {pid}: code_error mean {m:+.3f} %, sigma {s:.3f} %, {d} distinct of {n}")
    print(f"run folder {run_dir} ({time.time() - t0:.0f} s)")
    return 0 if not y["failures"] else 1


def main_datasheet(argv):
    from . import stim_datasheet
    ap = argparse.ArgumentParser(prog="python -m aver_rect.stimulator datasheet")
    ap.add_argument("--runs", type=int, default=300)
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--corners", default="all")
    a = ap.parse_args(argv)
    ctx = stim_datasheet.build(a.runs, a.jobs, corners=parse_corners(a.corners))
    print(report(ctx["verdicts"]))
    print(format_mc_yield(ctx["y"]))
    print(f"repeat check: largest difference {ctx['repeat']:.3g}; total {ctx['t_total']:.0f} s")
    return 0 if ctx["passed"] else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["mc"]:
        return main_mc(argv[1:])
    if argv[:1] == ["datasheet"]:
        return main_datasheet(argv[1:])
    ap = argparse.ArgumentParser(prog="python -m aver_rect.stimulator", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="typical", help="typical | all (MOS x RES, cap typ) | full (MOS x CAP x RES) | mos[/cap[/res]],...")
    ap.add_argument("--temps", default=None, help="comma list of °C (default: the spec's -40,27,125)")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    corners = parse_corners(a.corners)
    temps = [float(t) for t in a.temps.split(",")] if a.temps else None
    t0 = time.time()
    verdicts, _, run_dir = run(corners, temps, a.jobs, a.run_dir)
    print(report(verdicts))
    print(f"run folder {run_dir} ({time.time() - t0:.0f} s)")
    return 0 if all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
