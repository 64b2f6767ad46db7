"""Runner benchmark (not a test): simulations per second over the full corner set, the kit's overhead over
bare ngspice on the same rendered decks, and the speed-up of -j N over one job.

    .venv/bin/python scripts/benchmark.py [-j N] [--corners all|extremes|list]
"""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aver_rect import engine  # noqa: E402
from aver_rect.corners import parse_corners  # noqa: E402
from aver_rect.ngspice import pdk_env  # noqa: E402


def kit_run(plan, jobs):
    t0 = time.time()
    run = engine.run("rectifier", plan, jobs, progress=lambda s: None)
    return time.time() - t0, len(run.results), run.run_dir


def bare_run(run_dir, jobs):
    """The same rendered decks, bare `ngspice -b`, same parallelism, no rendering or parsing."""
    decks = sorted(Path(run_dir).glob("rectifier_pce_*.sp"))

    def one(deck):
        subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=pdk_env(), stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL, check=False)
    t0 = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        list(ex.map(one, decks))
    return time.time() - t0


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--corners", default="all")
    args = ap.parse_args()
    spec = engine.load_block("rectifier").spec
    plan = [(c, None) for c in parse_corners(args.corners, spec.libraries, spec.extremes)]
    t_kit, n, run_dir = kit_run(plan, args.jobs)
    t_bare = bare_run(run_dir, args.jobs)
    t_one, _, _ = kit_run(plan, 1)
    print(f"corner set: {len(plan)} corners, {n} transient points, machine: {os.cpu_count()} cores")
    print(f"kit -j {args.jobs}:  {t_kit:7.1f} s   {n / t_kit:6.2f} simulations/s")
    print(f"bare ngspice, same decks, {args.jobs} parallel: {t_bare:7.1f} s   kit overhead {100 * (t_kit / t_bare - 1):+.1f} %")
    print(f"kit -j 1:  {t_one:7.1f} s   speed-up of -j {args.jobs}: {t_one / t_kit:.2f}x")


if __name__ == "__main__":
    main()
