"""Command line of the kit, the same for every block (blocks: one spec table each in spec/).

    python -m aver_rect run        --block NAME [--corners ...] [--temps ...] [--sweeps] [-j N] [--cell FILE]
    python -m aver_rect mc         --block NAME|all [--runs 30] [-j N]
    python -m aver_rect datasheet  --block NAME|all [--runs 300] [-j N] [--corners ...]
                                   [--reuse-run DIR] [--reuse-mc DIR]   points of an earlier run / mc of the
                                   block, taken only where every deck and netlist is as now (else refused)
    python -m aver_rect iv         [--corners ...]      the rectifier's switch device I-V
    python -m aver_rect rectifier  ...                  alias of run --block rectifier
    python -m aver_rect unmet                           the list of what is not met yet (spec/unmet.yaml)

--corners: typical | short (typical at 27 °C + the block's extreme corners at their temperatures) |
           extremes | all | a list such as tt/typ,ss/wcs/bcs (mos[/cap[/res]]).
"""
import argparse
import sys
from pathlib import Path

from . import engine
from .check import format_yield, report
from .corners import CornerError, parse_corners
from .ngspice import SimError
from .spec import SpecError, blocks, format_unmet

ALIASES = {"rectifier": ["run", "--block", "rectifier"], "stimulator": ["run", "--block", "stimulator"]}


def plan_of(spec, corners, temps):
    """[(Corner, temps or None)] from the --corners and --temps options."""
    if corners == "short":
        if temps is not None:
            raise engine.RunError("--corners short sets its own temperatures: leave out --temps")
        return [(engine.TYPICAL, [27.0])] + [(c, ts) for c, ts in spec.extremes.items()]
    return [(c, temps) for c in parse_corners(corners, spec.libraries, spec.extremes)]


def _temps(text):
    try:
        return [float(t) for t in text.split(",")] if text else None
    except ValueError:
        raise engine.RunError(f"--temps {text}: expected a comma list of temperatures in °C, e.g. -40,27,125") \
            from None


def _blocks(name, what):
    names = blocks() if name == "all" else [name]
    for n in names:
        if n not in blocks() and not n.endswith(".yaml"):
            raise engine.RunError(f"--block {n}: no spec/{n}.yaml (blocks: {', '.join(blocks())}; or give a "
                                  f"spec file path)")
    return names


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] in ALIASES:
        argv = ALIASES[argv[0]] + argv[1:]
    ap = argparse.ArgumentParser(prog="python -m aver_rect", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["run", "mc", "datasheet", "iv", "unmet"])
    ap.add_argument("--block", default="rectifier", help="block name (spec/<block>.yaml) or 'all' (mc, datasheet)")
    ap.add_argument("--corners", default=None, help="typical | short | extremes | all | tt/typ,ss/wcs,...")
    ap.add_argument("--temps", default=None, help="comma list of temperatures in °C (default: the rows')")
    ap.add_argument("--sweeps", action="store_true", help="also run the block's characterisation sweeps")
    ap.add_argument("--runs", type=int, default=None, help="Monte Carlo runs (mc: 30, datasheet: 300)")
    ap.add_argument("--cell", default=None, help="netlist holding the block's subckt (default: the spec's cell)")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: all cores)")
    ap.add_argument("--run-dir", default=None, help="run folder (default: build/runs/<time>-<block>-<what>)")
    ap.add_argument("--reuse-run", default=None, help="datasheet: corner points from this earlier run folder")
    ap.add_argument("--reuse-mc", default=None, help="datasheet: Monte Carlo runs from this earlier mc folder")
    a = ap.parse_args(argv)
    try:
        if a.what == "unmet":
            print(format_unmet())
            return 0
        temps = _temps(a.temps)
        if a.cell and not Path(a.cell).is_file():
            raise engine.RunError(f"--cell {a.cell}: no such netlist file")
        if a.what == "datasheet":
            from . import datasheet
            ok = True
            names = _blocks(a.block, a.what)
            if (a.reuse_run or a.reuse_mc) and len(names) > 1:
                raise engine.RunError("--reuse-run / --reuse-mc name one block's folders: give --block NAME")
            for name in names:
                spec = engine.load_block(name).spec
                corners = [c for c, _ in plan_of(spec, a.corners, None)] if a.corners else None
                ctx = datasheet.build(name, 300 if a.runs is None else a.runs, a.jobs, corners=corners,
                                      reuse_run=a.reuse_run, reuse_mc=a.reuse_mc)
                ok &= ctx["passed"]
            return 0 if ok else 1
        if a.what == "mc":
            ok = True
            for name in _blocks(a.block, a.what):
                y, _, run_dir = engine.run_mc(name, 30 if a.runs is None else a.runs, a.jobs, a.run_dir, a.cell)
                print(format_yield(y))
                print(f"run folder: {engine.rel(run_dir)}")
                ok &= not y["failures"]
            return 0 if ok else 1
        block = engine.load_block("rectifier" if a.what == "iv" else _blocks(a.block, a.what)[0])
        plan = plan_of(block.spec, a.corners or "typical", temps)
        if a.what == "iv":
            from .blocks import rectifier
            res, run_dir = rectifier.device_iv(engine, block, [c for c, _ in plan], temps or (-40, 27, 125), a.jobs, a.run_dir)
            for r in sorted(res, key=lambda r: (r.corner, r.point.temp)):
                print(f"{r.corner:>12} {r.point.temp:>5g} °C  " + (r.error or
                      f"R_on n {r.values['ron_n']:.0f} Ω  p {r.values['ron_p']:.0f} Ω   I_rev(Vgs=-0.5 V, |Vds|=3 V) "
                      f"n {r.values['irev_n']:.3g} A  p {r.values['irev_p']:.3g} A"))
            return 1 if any(not r.ok for r in res) else 0
        run = engine.run(block, plan, a.jobs, a.run_dir, a.cell, sweeps=a.sweeps)
    except (SpecError, engine.RunError, CornerError, SimError, FileNotFoundError) as e:
        print(f"aver_rect: error: {e}", file=sys.stderr)
        return 2
    print(report(run.verdicts + run.extra))
    print(f"run folder: {engine.rel(run.run_dir)} ({run.seconds:.0f} s)")
    judged = [v for v in run.verdicts + run.extra if v.counts]
    n_fail = sum(not v.passed for v in judged)
    print(f"{len(judged) - n_fail} rows PASS, {n_fail} FAIL")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
