"""Hold measured points against the spec rows: each figure beside its limit and the brief's figure."""
import math
from dataclasses import dataclass

from .corners import TYPICAL


@dataclass
class RowVerdict:
    row: object
    value: float = None        # worst measured value over the row's points
    where: str = ""            # condition of the worst point
    n_points: int = 0
    failures: list = None      # failed simulations inside the row's condition
    passed: bool = False

    @property
    def margin(self):
        return None if self.value is None else self.row.margin(self.value)


def _bound(lim, unit):
    parts = []
    if "min" in lim:
        parts.append(f"≥ {lim['min']:g}")
    if "max" in lim:
        parts.append(f"≤ {lim['max']:g}")
    return " and ".join(parts) + f" {unit}"


def in_condition(row, res, setup, any_corner=False):
    """Does a measured point lie inside a row's condition (amplitude, temperature, setup, corner scope)?"""
    cond = row.condition
    p = res.point
    if not any_corner and res.bench != row.bench:
        return False
    if not any_corner and cond.get("corners", "typical") == "typical" and res.corner != TYPICAL.name:
        return False
    if "amplitude_V" in cond and not any(abs(p.amp - a) < 1e-9 for a in cond["amplitude_V"]):
        return False
    if "temps_C" in cond and p.temp not in cond["temps_C"]:
        return False
    # rows hold at the brief's setup unless they say otherwise
    if abs(p.freq - cond.get("frequency_Hz", setup["frequency_Hz"])) > 1e-3:
        return False
    return abs(p.load - cond.get("load_ohm", setup["load_ohm"])) < 1e-6


def evaluate(spec, results, benches):
    """One verdict per figure row measured by one of `benches`; a failed simulation inside a row fails it."""
    verdicts = []
    for row in spec.figures():
        if row.bench not in benches:
            continue
        mine = [r for r in results if in_condition(row, r, spec.setup)]
        v = RowVerdict(row=row, n_points=len(mine), failures=[r for r in mine if not r.ok])
        good = [r for r in mine if r.ok]
        if good:
            worst = min(good, key=lambda r: row.margin(r.values[row.measure]))
            v.value = worst.values[row.measure]
            p = worst.point
            v.where = f"@{p.amp:g} V {worst.corner} {p.temp:g} °C"
        v.passed = bool(good) and not v.failures and row.passes(v.value)
        verdicts.append(v)
    return verdicts


def format_verdict(v):
    row = v.row
    brief = "  (revised)" if row.status == "revised" else "  (added)" if row.status == "added" else ""
    if v.value is None:
        value = "no result"
    else:
        value = f"{v.value:.4g} {row.unit}"
    line = (f"{row.figure:<26} {v.where:<28} {value:>14}   limit {_bound(row.limit, row.unit):<14}"
            f" brief {_bound(row.brief, row.unit) if row.brief else '—':<14} {'PASS' if v.passed else 'FAIL'}"
            f"  [{row.id}: {v.n_points} pts{'' if v.margin is None else f', margin {v.margin:+.3g}'}]{brief}")
    for r in v.failures or []:
        line += f"\n    FAILED {r.corner} {r.point.id}: {r.error}\n      deck {r.deck}\n      log  {r.log}"
    if v.n_points == 0:
        line += "\n    FAILED: no simulated point lies inside this row's condition"
    return line


def wilson(k, n, z=1.96):
    """95 % Wilson score interval for k successes in n trials."""
    if n == 0:
        return 0.0, 1.0
    p = k / n
    d = 1 + z * z / n
    c = (p + z * z / (2 * n)) / d
    h = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / d
    return max(0.0, c - h), min(1.0, c + h)


def seed_yield(results, row_failures):
    """Monte Carlo yield: a run (seed) passes when all its points simulated and row_failures(result) is empty.

    Returns runs, passed, yield_, ci95 (Wilson) and failures {seed: [why, ...]}."""
    by_seed = {}
    for res in results:
        by_seed.setdefault(res.seed, []).append(res)
    fails = {}
    for seed, rs in sorted(by_seed.items()):
        why = []
        for res in rs:
            if not res.ok:
                why.append(f"{res.point.id}: simulation failed ({res.error}; log {res.log})")
            else:
                why += row_failures(res)
        if why:
            fails[seed] = why
    n = len(by_seed)
    return dict(runs=n, passed=n - len(fails), yield_=(n - len(fails)) / n if n else 0.0,
                ci95=wilson(n - len(fails), n), failures=fails)


def format_yield(y):
    s = (f"Monte Carlo yield: {y['passed']}/{y['runs']} = {100 * y['yield_']:.1f} %  "
         f"(95 % Wilson interval {100 * y['ci95'][0]:.1f} … {100 * y['ci95'][1]:.1f} %)")
    for seed, why in y["failures"].items():
        s += f"\n    seed {seed} FAILS: " + "; ".join(why)
    return s
