"""Command line: python -m aver_rect rectifier|mc|iv [--corners ...] [--temps ...] [-j N]."""
import argparse
import sys

from .corners import TYPICAL, ALL, parse_corner
from .ngspice import SimError
from .spec import SpecError
from . import rectifier

EXTREMES = ("tt/typ", "ss/bcs", "ff/bcs")     # typical, and the corners the full run shows worst


def corners_arg(text):
    if text == "typical":
        return [TYPICAL]
    if text == "all":
        return list(ALL)
    return [parse_corner(n) for n in (EXTREMES if text == "extremes" else text.split(","))]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="aver_rect", description=__doc__)
    ap.add_argument("what", choices=["rectifier", "mc", "iv"],
                    help="rectifier: spec rows over corners; mc: Monte Carlo yield; iv: switch device I-V")
    ap.add_argument("--corners", default="typical",
                    help="typical | extremes (tt/typ, ss/bcs, ff/bcs) | all | list such as tt/typ,ss/wcs")
    ap.add_argument("--temps", default=None, help="comma list of temperatures in C (default: the spec's)")
    ap.add_argument("--sweeps", action="store_true", help="also run the amplitude, load and frequency sweeps")
    ap.add_argument("--runs", type=int, default=30, help="Monte Carlo runs (fixed seeds 1000, 1001, ...)")
    ap.add_argument("--cell", default=None, help="netlist holding subckt rectifier (default cells/rectifier.spice)")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: all cores)")
    ap.add_argument("--run-dir", default=None, help="run folder (default: build/runs/<timestamp>-<what>)")
    args = ap.parse_args(argv)
    try:
        temps = [float(t) for t in args.temps.split(",")] if args.temps else None
        if args.what == "mc":
            y, _, run_dir = rectifier.run_mc(args.runs, args.jobs, args.run_dir, args.cell)
            print(rectifier.format_yield(y))
            print(f"run folder: {run_dir}")
            return 0 if not y["failures"] else 1
        if args.what == "iv":
            recs, run_dir = rectifier.run_device_iv(corners_arg(args.corners), temps or (-40, 27, 125), args.run_dir)
            for r in recs:
                print(f"{r['corner']:>3} {r['temp']:>5g} °C  " + (r["error"] or
                      f"R_on n {r['ron_n']:.0f} Ω  p {r['ron_p']:.0f} Ω   I_rev(Vgs=-0.5 V, |Vds|=3 V) "
                      f"n {r['irev_n']:.3g} A  p {r['irev_p']:.3g} A"))
            return 1 if any(r["error"] for r in recs) else 0
        plan = [(c, temps) for c in corners_arg(args.corners)]
        verdicts, _, run_dir = rectifier.run(plan, args.jobs, args.run_dir, args.cell, sweeps=args.sweeps)
    except (SpecError, SimError, ValueError, FileNotFoundError) as e:
        print(f"aver_rect: error: {e}", file=sys.stderr)
        return 2
    print(rectifier.report(verdicts))
    print(f"run folder: {run_dir}")
    n_fail = sum(not v.passed for v in verdicts)
    print(f"{len(verdicts) - n_fail} rows PASS, {n_fail} FAIL")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
