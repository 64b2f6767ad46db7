"""The stimulator's checks: build bench points from spec/stimulator.yaml, run them per corner, judge them.

Four benches, each a Jinja2 template rendered once per corner (one ngspice process, one model load, every
point of that corner in its control loop):
  stimulator_linearity   transient biphasic pulse, code_error (%) per code and VDD   -> row accuracy
  stimulator_charge      biphasic pulse + shorting, imbalance (%), residual voltage -> row charge_imbalance
  stimulator_quiescent   operating point, PD high, iq (uA, reference current included) -> row quiescent
  stimulator_compliance  DC sweep of the electrode voltage, v_comp per code (design check, no spec row)

    python -m aver_rect.stimulator [--corners typical|all|full|tt/typ/typ,ss/wcs/bcs] [--temps -40,27,125] [-j N]
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, asdict
from pathlib import Path

import jinja2

from . import ROOT, BUILD
from .corners import MOS_CORNERS, CAP_CORNERS, TEMPS_C
from .ngspice import run_deck, parse_results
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
COMPLIANCE_BENCH = "stimulator_compliance"
COMPLIANCE_ERR_PCT = 5.0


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


def render(bench, corner, points, cell_path, cell_name=CELL_NAME):
    tpl = _env.get_template(f"{bench}.sp.j2")
    return tpl.render(title=f"{bench} {corner.name}", corner=corner, points=[asdict(p) for p in points],
                      cell_path=str(cell_path), cell_name=cell_name, t=TIMING, lsb=LSB_A, iref=IREF_A,
                      r_el=R_EL, c_el=C_EL)


def run_corner(bench, corner, points, run_dir, cell):
    """One ngspice process for one bench and corner; every point's keys must come back as numbers."""
    name = f"{bench}_{corner.mos}_{corner.cap}_{corner.res}"
    deck = render(bench, corner, points, Path(cell).resolve())
    rc, log = run_deck(deck, run_dir, name, timeout=120 + 10 * len(points))
    got = parse_results(Path(log).read_text(errors="replace"))
    deck_path = str(Path(run_dir) / f"{name}.sp")
    out = []
    for p in points:
        vals = got.get(p.id)
        if vals is None:
            err = f"no result (ngspice exit {rc}): simulation failed or did not converge"
        else:
            missing = [k for k in BENCH_KEYS[bench] if vals.get(k) is None]
            err = f"measurement(s) {', '.join(missing)} failed" if missing else ""
            err = err or _incomplete(bench, p, vals)
        out.append(Result(bench, corner.name, p, {} if err else vals, err, deck_path, str(log)))
    return out


def _incomplete(bench, p, vals):
    """An aborted analysis still lets ngspice measure on what it has: reject it by its end point."""
    if "t_end" in vals:
        want = TIMING["a1"] + 2e-6 if bench == "stimulator_linearity" else TIMING["s1"]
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
    order = sorted(jobs.items(), key=lambda kv: -len(kv[1]) * (1 if "quiescent" in kv[0][0] else 10))
    with ThreadPoolExecutor(max_workers=n_jobs) as ex:
        futs = {ex.submit(run_corner, b, c, pts, run_dir, cell): (b, c) for (b, c), pts in order}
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


def run(corners=(TYPICAL,), temps=None, n_jobs=None, run_dir=None, cell=None, benches=None, codes=None,
        progress=print):
    """Run the stimulator benches; returns (verdicts, results, run_dir)."""
    spec = load_spec(SPEC)
    cell = Path(cell or ROOT / spec.cell)
    run_dir = Path(run_dir or BUILD / "runs" / ("stimulator-" + time.strftime("%Y%m%d-%H%M%S")))
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs = build_jobs(spec, corners, temps, benches, codes)
    n = sum(len(p) for p in jobs.values())
    progress(f"stimulator: {n} points in {len(jobs)} deck(s) over {len(corners)} corner(s), cell {cell}")
    results = run_jobs(jobs, cell, run_dir, n_jobs, progress)
    verdicts = evaluate(spec, results)
    (run_dir / "results.json").write_text(json.dumps(
        [dict(bench=r.bench, corner=r.corner, point=asdict(r.point), values=r.values, error=r.error,
              deck=r.deck, log=r.log) for r in results], indent=1))
    return verdicts, results, run_dir


def main(argv=None):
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
