"""Command line: python -m aver_rect rectifier [--corners ...] [--temps ...] [-j N]."""
import argparse
import sys

from .corners import TYPICAL, ALL, parse_corner
from .spec import SpecError
from . import rectifier

EXTREMES = ("tt/typ", "ss/wcs", "ff/bcs")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="aver_rect", description=__doc__)
    ap.add_argument("block", choices=["rectifier"])
    ap.add_argument("--corners", default="typical",
                    help="typical | extremes (tt/typ, ss/wcs, ff/bcs) | all | comma list such as tt/typ,ss/wcs")
    ap.add_argument("--temps", default=None, help="comma list of temperatures in C (default: the spec's)")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: all cores)")
    ap.add_argument("--run-dir", default=None, help="run folder (default: build/runs/<timestamp>)")
    args = ap.parse_args(argv)
    try:
        if args.corners == "typical":
            corners = [TYPICAL]
        elif args.corners == "all":
            corners = list(ALL)
        else:
            names = EXTREMES if args.corners == "extremes" else args.corners.split(",")
            corners = [parse_corner(n) for n in names]
        temps = [float(t) for t in args.temps.split(",")] if args.temps else None
        verdicts, _, run_dir = rectifier.run(corners, temps, args.jobs, args.run_dir)
    except (SpecError, ValueError, FileNotFoundError) as e:
        print(f"aver_rect: error: {e}", file=sys.stderr)
        return 2
    print(rectifier.report(verdicts))
    print(f"run folder: {run_dir}")
    n_fail = sum(not v.passed for v in verdicts)
    print(f"{len(verdicts) - n_fail} rows PASS, {n_fail} FAIL")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
