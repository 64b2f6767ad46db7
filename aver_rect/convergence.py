"""Convergence check of every transient bench: the block's chosen transient settings against a reference run
(5× finer maximum step, 3× longer settle) at the same points, the error of every figure beside its tolerance,
and the CPU per point of the settings before, chosen and reference.

A block's module holds its transient settings: SETTINGS (in use), BEFORE (before this check chose them),
REFERENCE (the fine run) and TOLERANCE {figure: (abs|rel|mag, tolerance)} (mag: difference of magnitudes, for a
signed extreme); point_params reads SETTINGS. SETTINGS_BENCHES (optional) names the benches the settings apply
to (default: every transient bench of the block).

    python -m aver_rect.convergence [--block NAME|all] [-j N]
"""
import argparse
import statistics
import sys
import time

from . import engine
from .corners import TYPICAL
from .spec import blocks


def transient_benches(block):
    named = getattr(block.module, "SETTINGS_BENCHES", None)
    return list(named) if named else [b for b, bench in block.spec.benches.items() if bench.transient]


def run_with(block, settings, plan, n_jobs, progress):
    """The block's transient benches over `plan` with the given settings (the module's SETTINGS swapped)."""
    mod = block.module
    saved, settings = dict(mod.SETTINGS), dict(settings)
    mod.SETTINGS.clear()
    mod.SETTINGS.update(settings)
    try:
        return engine.run(block, plan, n_jobs, extra=False, benches=transient_benches(block),
                          progress=progress).results
    finally:
        mod.SETTINGS.clear()
        mod.SETTINGS.update(saved)


def compare(block, chosen, reference):
    """[(result, reference result, {figure: (error, tolerance, ok)})] for every point of the check."""
    ref = {(r.corner, r.point.id, r.bench): r for r in reference}
    out = []
    for r in chosen:
        q = ref.get((r.corner, r.point.id, r.bench))
        errs = {}
        for key, (kind, tol) in block.module.TOLERANCE.items():
            if not r.ok or q is None or not q.ok or key not in r.values:
                errs[key] = (None, tol, False)
                continue
            e = r.values[key] - q.values[key]
            if kind == "mag":          # a signed extreme (e.g. the largest deviation) compares by magnitude
                e = abs(r.values[key]) - abs(q.values[key])
            elif kind == "rel":
                e = 100 * e / abs(q.values[key]) if q.values[key] else float("inf")
            errs[key] = (e, tol, abs(e) <= tol)
        out.append((r, q, errs))
    return out


def cpu_per_point(results):
    cpus = [r.cpu for r in results if r.cpu is not None]
    return statistics.fmean(cpus) if cpus else float("nan")


def check(name, n_jobs=None, progress=print):
    block = engine.load_block(name)
    mod = block.module
    if not mod or not hasattr(mod, "SETTINGS") or not transient_benches(block):
        return None
    spec = block.spec
    plan = [(TYPICAL, None)] + list(spec.extremes.items())
    t0 = time.time()
    runs = {}
    for what, settings in (("before", mod.BEFORE), ("chosen", mod.SETTINGS), ("reference", mod.REFERENCE)):
        progress(f"== {name}: {what} settings {settings}")
        runs[what] = run_with(block, settings, plan, n_jobs, lambda s: None)
    rows = compare(block, runs["chosen"], runs["reference"])
    cpu = {k: cpu_per_point(v) for k, v in runs.items()}
    ok = bool(rows) and all(all(e[2] for e in errs.values()) for _, _, errs in rows)
    return dict(block=name, rows=rows, cpu=cpu, ok=ok, settings={k: dict(getattr(mod, k.upper()) if k != "chosen"
                                                                      else mod.SETTINGS) for k in runs},
                seconds=time.time() - t0, tolerance=mod.TOLERANCE)


def format_check(c):
    keys = list(c["tolerance"])
    lines = [f"{c['block']}: chosen {c['settings']['chosen']} against reference {c['settings']['reference']}",
             f"{'corner':<12} {'point':<24} " + " ".join(f"{k + ' err':>16}" for k in keys)]
    worst = {k: 0.0 for k in keys}
    for r, q, errs in c["rows"]:
        cells = []
        for k in keys:
            e, tol, ok = errs[k]
            if e is None:
                cells.append(f"{'FAILED':>16}")
                continue
            worst[k] = max(worst[k], abs(e))
            unit = "%" if c["tolerance"][k][0] == "rel" else ""
            cells.append(f"{e:+10.4g}{unit:<1} {'ok' if ok else 'OUT':>4}")
        lines.append(f"{r.corner:<12} {r.point.id:<24} " + " ".join(cells))
    lines.append("worst |error|: " + ", ".join(f"{k} {worst[k]:.3g}{'%' if c['tolerance'][k][0] == 'rel' else ''} "
                                               f"(tolerance {c['tolerance'][k][1]:g})" for k in keys))
    cb, cc, cr = c["cpu"]["before"], c["cpu"]["chosen"], c["cpu"]["reference"]
    lines.append(f"CPU per point: before {cb:.2f} s, chosen {cc:.2f} s ({cb / cc:.1f}× less), reference {cr:.2f} s "
                 f"— {len(c['rows'])} points, {'PASS' if c['ok'] else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m aver_rect.convergence", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", default="all")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    ok = True
    for name in (blocks() if a.block == "all" else [a.block]):
        c = check(name, a.jobs)
        if c is None:
            print(f"{name}: no transient settings to check")
            continue
        print(format_check(c))
        ok &= c["ok"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
