"""Hold measured points against the spec rows: each figure beside its limit and the brief's figure."""
import math
from dataclasses import dataclass, field

from . import rel
from .spec import NON_SPICE_BENCHES, param_of, unmet_rows


@dataclass
class RowVerdict:
    row: object
    value: float = None        # worst measured value over the row's points
    where: str = ""            # condition of the worst point
    n_points: int = 0
    failures: list = None      # failed simulations inside the row's condition
    passed: bool = False
    notes: list = field(default_factory=list)    # re-simulated points, residual figures, ...
    counts: bool = True        # False: a row this run does not measure (the layout's), shown, not judged
    corners: int = 0           # corners the row's points cover

    @property
    def margin(self):
        return None if self.value is None else self.row.margin(self.value)


def bound(lim, unit):
    if not lim:
        return "—"
    if "min" in lim and "max" in lim and lim["min"] == -lim["max"]:
        return f"±{lim['max']:g} {unit}"
    parts = ([f"≥ {lim['min']:g}"] if "min" in lim else []) + ([f"≤ {lim['max']:g}"] if "max" in lim else [])
    return " and ".join(parts) + f" {unit}"


def where(spec, point, temp=True):
    """A point's condition in words, without what the setup fixes: 'amplitude 1.5 V', 'supply 2 V code 15'."""
    parts = []
    for k, v in point.params.items():
        if k == "temp" or (k in spec.setup and spec.setup[k] == v):
            continue
        if k == "code":
            parts.append(f"code {v:g}")
            continue
        name, _, unit = k.rpartition("_")
        if name and unit in ("V", "Hz", "ohm", "A", "s", "us", "F"):
            parts.append(f"{name} {v:g} {unit}")
    if temp:
        parts.append(f"{point.temp:g} °C")
    return " ".join(parts)


def in_condition(spec, row, res, any_corner=False):
    """Does a measured point lie inside a row's condition (bench, corner scope, every condition key, and the
    setup's values for the bench parameters the row does not name)?"""
    if res.bench != row.bench:
        return False
    if not any_corner and not row.holds_corner(res.corner):
        return False
    p = res.point.params
    for key, vals in row.condition.items():
        if key == "corners":
            continue
        if not any(abs(p.get(param_of(key), math.nan) - v) <= 1e-9 * max(1.0, abs(v)) for v in vals):
            return False
    if "temps_C" not in row.condition and p.get("temp") != 27.0:
        return False
    for prm in spec.benches[row.bench].params:
        if prm in row.condition:
            continue
        want = spec.setup.get(prm)
        want = want if isinstance(want, list) else [want]
        if not any(abs(p[prm] - w) <= 1e-9 * max(1.0, abs(w)) for w in want):
            return False
    return True


def evaluate(spec, results):
    """One verdict per figure row of the spec, in the spec's order; a failed simulation inside a row fails it;
    a row measured elsewhere (the layout) is listed and not judged here."""
    verdicts = []
    for row in spec.figures():
        if row.bench in NON_SPICE_BENCHES:
            verdicts.append(RowVerdict(row=row, counts=False, where=f"measured by the {row.bench} sign-off"))
            continue
        mine = [r for r in results if in_condition(spec, row, r)]
        v = RowVerdict(row=row, n_points=len(mine), failures=[r for r in mine if not r.ok],
                       corners=len({r.corner for r in mine}))
        good = [r for r in mine if r.ok]
        if good:
            worst = min(good, key=lambda r: row.margin(r.values[row.measure]))
            v.value = worst.values[row.measure]
            v.where = f"@{where(spec, worst.point, temp=False)} {worst.corner} {worst.point.temp:g} °C".replace("@ ", "@")
        v.notes += [f"{r.corner} {r.point.id}: {r.note}" for r in mine if r.note]
        v.passed = bool(good) and not v.failures and row.passes(v.value)
        verdicts.append(v)
    return verdicts


def against_unmet(block, verdicts):
    """A run's verdicts against the unmet list (spec/unmet.yaml): (rows that fail here and are not listed: a
    hidden failure; listed rows that were measured here and pass: a stale list, or a short form that misses the
    listed point). Only judged rows with points count."""
    listed = set(unmet_rows(block))
    judged = [v for v in verdicts if v.counts and v.n_points]
    failing = {v.row.id for v in judged if not v.passed}
    return sorted(failing - listed), sorted({v.row.id for v in judged if v.passed} & listed)


def format_verdict(v):
    row = v.row
    status = {"revised": "  (revised)", "added": "  (added)"}.get(row.status, "")
    if not v.counts:
        return f"{row.figure:<26} {v.where}   limit {bound(row.limit, row.unit)}   brief {bound(row.brief, row.unit)}" \
               f"   [{row.id}]"
    value = "no result" if v.value is None else f"{v.value:.4g} {row.unit}"
    line = (f"{row.figure:<26} {v.where:<34} {value:>14}   limit {bound(row.limit, row.unit):<14}"
            f" brief {bound(row.brief, row.unit):<14} {'PASS' if v.passed else 'FAIL'}"
            f"  [{row.id}: {v.n_points} pts, {v.corners} corner{'s' if v.corners != 1 else ''}"
            f"{'' if v.margin is None else f', margin {v.margin:+.3g}'}]{status}")
    for n in v.notes:
        line += f"\n    note: {n}"
    for r in v.failures or []:
        line += f"\n    FAILED {r.corner} {r.point.id}: {r.error}\n      deck {rel(r.deck)}\n      log  {rel(r.log)}"
    if v.n_points == 0:
        line += "\n    FAILED: no simulated point lies inside this row's condition"
    return line


def report(verdicts):
    return "\n".join(format_verdict(v) for v in verdicts)


MAX_SEEDS_SHOWN = 10      # failing seeds printed one by one; the rest are counted with their rows


def failing_row(why):
    """The row a Monte Carlo failure reason names ('vout = 0.9 V at ...' -> 'vout'; a failed simulation names a
    point, not a row)."""
    return why.split(" = ")[0]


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
                why.append(f"{res.point.id}: simulation failed ({res.error}; log {rel(res.log)})")
            else:
                why += row_failures(res)
        if why:
            fails[seed] = why
    n = len(by_seed)
    return dict(runs=n, passed=n - len(fails), yield_=(n - len(fails)) / n if n else 0.0,
                ci95=wilson(n - len(fails), n), failures=fails)


def format_yield(y):
    rows = f" (rows {', '.join(y['rows'])})" if y.get("rows") else ""
    s = (f"Monte Carlo yield{rows}: {y['passed']}/{y['runs']} = {100 * y['yield_']:.1f} %  "
         f"(95 % Wilson interval {100 * y['ci95'][0]:.1f} … {100 * y['ci95'][1]:.1f} %)")
    shown = list(y["failures"].items())[:MAX_SEEDS_SHOWN]
    for seed, why in shown:
        s += f"\n    seed {seed} FAILS: " + "; ".join(why)
    if len(y["failures"]) > len(shown):
        rows = sorted({failing_row(w) for why in y["failures"].values() for w in why})
        s += f"\n    ... and {len(y['failures']) - len(shown)} more failing seeds (rows {', '.join(rows)})"
    for note in y.get("retried", []):
        s += f"\n    re-simulated: {note}"
    return s
