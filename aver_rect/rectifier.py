"""The rectifier's checks: build the bench points from the spec, run them per corner, judge them."""
import json
from dataclasses import asdict

from . import ROOT
from .bench import Point, run_set
from .check import evaluate, format_verdict
from .corners import TYPICAL, ALL
from .spec import load_spec

SPEC = ROOT / "spec" / "rectifier.yaml"
BENCH = "rectifier_pce"


def build_jobs(spec, corners, temps=None):
    """{corner: [Point]}: each corner gets the (amplitude, temperature) points of the rows it belongs to."""
    jobs = {}
    for corner in corners:
        pts = {}
        for row in spec.figures():
            if row.bench != BENCH:
                continue
            if row.condition.get("corners", "typical") == "typical" and corner != TYPICAL:
                continue
            for t in row.condition.get("temps_C", [27]):
                if temps is not None and t not in temps:
                    continue
                for a in row.condition["amplitude_V"]:
                    pid = f"a{a:g}_t{t:g}".replace("-", "m").replace(".", "p")
                    pts[pid] = Point(id=pid, amp=a, temp=t, freq=spec.setup["frequency_Hz"],
                                     load=spec.setup["load_ohm"])
        if pts:
            jobs[corner] = list(pts.values())
    return jobs


def run(corners=(TYPICAL,), temps=None, n_jobs=None, run_dir=None, cell=None, progress=print):
    """Run the rectifier benches; returns (verdicts, results, run_dir)."""
    spec = load_spec(SPEC)
    cell = cell or ROOT / spec.cell
    jobs = build_jobs(spec, corners, temps)
    n = sum(len(p) for p in jobs.values())
    progress(f"rectifier: {n} points over {len(jobs)} corner deck(s), cell {cell}")
    results, run_dir = run_set(BENCH, jobs, cell, "rectifier", run_dir=run_dir, n_jobs=n_jobs, progress=progress)
    verdicts = evaluate_results(results, spec)
    (run_dir / "results.json").write_text(json.dumps(
        [dict(bench=r.bench, corner=r.corner, point=asdict(r.point), values=r.values, error=r.error,
              deck=r.deck, log=r.log) for r in results], indent=1))
    return verdicts, results, run_dir


def evaluate_results(results, spec=None):
    return evaluate(spec or load_spec(SPEC), results, {BENCH})


def report(verdicts):
    return "\n".join(format_verdict(v) for v in verdicts)
