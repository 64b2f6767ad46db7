"""The rectifier datasheet: run every bench, the Monte Carlo, layout sign-off and the extracted re-run,
then render datasheet/rectifier.md.j2 into docs/datasheet_rectifier.md with PNG plots in docs/img/.

    python -m aver_rect.datasheet [--runs 300] [-j N]
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

import jinja2
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ROOT, layout, rectifier  # noqa: E402
from .check import format_verdict  # noqa: E402
from .corners import ALL, TYPICAL, parse_corner  # noqa: E402
from .spec import load_spec  # noqa: E402

OUT = ROOT / "docs" / "datasheet_rectifier.md"
IMG = ROOT / "docs" / "img"
TEMPLATE = ROOT / "datasheet" / "rectifier.md.j2"
EXTREMES = [(TYPICAL, None), (parse_corner("ss/bcs"), None), (parse_corner("ff/bcs"), None)]


def _save(fig, name):
    IMG.mkdir(parents=True, exist_ok=True)
    path = IMG / name
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return f"img/{name}"


def _limit_line(ax, row, horizontal=True):
    for k, v in row.limit.items():
        (ax.axhline if horizontal else ax.axvline)(v, color="red", ls="--", lw=1, label=f"limit {k} {v:g} {row.unit}")
    for k, v in row.brief.items():
        if row.limit.get(k) != v:
            (ax.axhline if horizontal else ax.axvline)(v, color="grey", ls=":", lw=1, label=f"brief {v:g} {row.unit}")


def plot_vs_amp(results, spec):
    """PCE and Vout against amplitude: every corner × temperature, typical corner highlighted."""
    curves = defaultdict(list)
    for r in results:
        if r.ok and r.point.load == spec.setup["load_ohm"] and r.point.freq == spec.setup["frequency_Hz"]:
            curves[(r.corner, r.point.temp)].append((r.point.amp, r.values["pce"], r.values["vout"]))
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    colours = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
    for (corner, temp), pts in sorted(curves.items()):
        pts.sort()
        a, pce, vout = zip(*pts)
        typ = corner == TYPICAL.name
        kw = dict(color=colours.get(temp, "k"), lw=2 if typ else 0.6, alpha=1 if typ else 0.35,
                  label=f"tt/typ {temp:g} °C" if typ else None)
        axes[0].plot(a, pce, **kw)
        axes[1].plot(a, vout, **kw)
    # the PCE and Vout limits hold at A = 1.5 V: mark them there, not across the range
    axes[0].hlines(spec.row("pce_corners").limit["min"], 1.35, 1.65, color="red", lw=2,
                   label="PCE limit at 1.5 V, every corner")
    axes[0].hlines(spec.row("pce_typ").limit["min"], 1.35, 1.65, color="purple", lw=2, label="PCE limit at 1.5 V, tt")
    axes[1].hlines(spec.row("vout").limit["min"], 1.35, 1.65, color="red", lw=2, label="Vout limit at 1.5 V")
    axes[0].set(xlabel="input amplitude A (V, differential peak)", ylabel="PCE (%)",
                title="PCE vs amplitude (thin: other corners)")
    axes[1].set(xlabel="input amplitude A (V, differential peak)", ylabel="Vout (V)", title="Vout vs amplitude")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    return _save(fig, "rectifier_vs_amplitude.png")


def plot_sweep(results, sweep, key, xlabel, scale, logx, name):
    """A load or frequency sweep; its point at the brief's setup is the typical spec point (run once)."""
    pts = sorted((getattr(r.point, key) * scale, r.values["pce"], r.values["vout"]) for r in results
                 if r.ok and r.corner == TYPICAL.name and r.point.amp == 1.5 and r.point.temp == 27
                 and (r.point.sweep == sweep or r.point.sweep == "spec"))
    fig, ax = plt.subplots(figsize=(5, 3.5))
    if pts:
        x, pce, vout = zip(*pts)
        ax.plot(x, pce, "o-", label="PCE (%)")
        ax2 = ax.twinx()
        ax2.plot(x, vout, "s--", color="tab:orange", label="Vout (V)")
        ax2.set_ylabel("Vout (V)")
    if logx:
        ax.set_xscale("log")
    ax.set(xlabel=xlabel, ylabel="PCE (%)", title=f"tt/typ 27 °C, A = 1.5 V")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    return _save(fig, name), pts


def plot_startup(run_dir, results):
    r = next((r for r in results if r.point.waves and r.ok), None)
    if r is None:
        return None
    data = np.loadtxt(Path(run_dir) / f"{r.point.id}_waves.txt")
    t, v = data[:, 0] * 1e6, data[:, 1]
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(t, v, lw=0.8, label="V(VOUT)")
    ax.axhline(0.9 * r.values["vout"], color="grey", ls=":", label="90 % of final Vout")
    ax.axvline(r.values["t_startup"], color="tab:green", ls="--", label=f"t90 = {r.values['t_startup']:.2f} µs")
    ax.set(xlabel="time (µs)", ylabel="V (V)", title="Start-up from a discharged output, tt/typ 27 °C, A = 1.5 V")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    return _save(fig, "rectifier_startup.png")


def plot_mc(mc_results, spec):
    panels = [(1.5, "pce", spec.row("pce_typ")), (1.5, "vout", spec.row("vout")), (3.0, "ripple", spec.row("ripple"))]
    fig, axes = plt.subplots(1, 3, figsize=(12, 3.5))
    for ax, (amp, key, row) in zip(axes, panels):
        vals = [r.values[key] for r in mc_results if r.ok and r.point.amp == amp]
        ax.hist(vals, bins=20, color="tab:blue", alpha=0.8)
        _limit_line(ax, row, horizontal=False)
        ax.set(xlabel=f"{row.figure} ({row.unit}) at A = {amp:g} V", ylabel="runs", title=f"{len(vals)} runs")
        ax.legend(fontsize=7)
    fig.tight_layout()
    return _save(fig, "rectifier_mc.png")


def plot_iv(iv_dir):
    fig, axes = plt.subplots(1, 2, figsize=(10, 3.8))
    for ax, dev in zip(axes, ("n", "p")):
        for f in sorted(Path(iv_dir).glob(f"iv_tt_{dev}_t27_vg*.txt")):
            data = np.loadtxt(f)
            vg = f.stem.split("_vg")[1]
            vds = np.abs(data[:, 0])
            ax.semilogy(data[:, 0] if dev == "n" else -data[:, 0], np.abs(data[:, 1]) + 1e-18,
                        label=f"|Vgs| = {vg} V" if not vg.startswith("-") else f"Vgs = {vg} V (reverse)")
        ax.set(xlabel="|Vds| (V) (sign: + = drain above source for NMOS)", ylabel="|Id| (A)",
               title=f"{'NMOS' if dev == 'n' else 'PMOS'} switch, cell size, tt 27 °C")
        ax.grid(alpha=0.3, which="both")
        ax.legend(fontsize=7)
    fig.tight_layout()
    return _save(fig, "rectifier_device_iv.png")


def corner_table(results, spec):
    """Worst case of each spec row per corner (over the temperatures)."""
    table = []
    for corner in sorted({r.corner for r in results}):
        rs = [r for r in results if r.corner == corner]
        verdicts = rectifier.evaluate_results(rs, spec)
        table.append((corner, {v.row.id: v for v in verdicts}))
    return table


def main(argv=None):
    ap = argparse.ArgumentParser(prog="aver_rect.datasheet", description=__doc__)
    ap.add_argument("--runs", type=int, default=300, help="Monte Carlo runs (CI uses 30)")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    spec = load_spec(rectifier.SPEC)

    print("== schematic: every corner × temperature, with sweeps")
    verdicts, results, run_dir = rectifier.run([(c, None) for c in ALL], args.jobs, sweeps=True)
    print(rectifier.report(verdicts))
    print("== switch device I-V")
    iv, iv_dir = rectifier.run_device_iv(ALL)
    print(f"== Monte Carlo, {args.runs} runs")
    y, mc_results, _ = rectifier.run_mc(args.runs, args.jobs)
    print(rectifier.format_yield(y))
    print("== layout, DRC, LVS, ring check, area, extraction")
    lay = layout.all_steps()
    print("== extracted netlist: the same benches at the typical and extreme corners")
    pex_verdicts, pex_results, _ = rectifier.run(EXTREMES, args.jobs, cell=lay["pex"]["spice"])
    sch_same = rectifier.evaluate_results([r for r in results if r.corner in {c.name for c, _ in EXTREMES}
                                           and r.point.sweep == "spec"], spec)
    print(rectifier.report(pex_verdicts))

    load_png, load_pts = plot_sweep(results, "load", "load", "load R_L (kΩ)", 1e-3, True, "rectifier_vs_load.png")
    freq_png, freq_pts = plot_sweep(results, "freq", "freq", "frequency (MHz)", 1e-6, False, "rectifier_vs_freq.png")
    ctx = dict(
        spec=spec, verdicts=verdicts, lines=[format_verdict(v) for v in verdicts],
        passed=all(v.passed for v in verdicts), n_points=len(results),
        corners=corner_table([r for r in results if r.point.sweep == "spec" or r.point.sweep == "amp"], spec),
        amp_png=plot_vs_amp(results, spec), load_png=load_png, load_pts=load_pts, freq_png=freq_png,
        freq_pts=freq_pts, startup_png=plot_startup(run_dir, results), mc_png=plot_mc(mc_results, spec),
        iv_png=plot_iv(iv_dir), iv=iv, y=y, yield_line=rectifier.format_yield(y), lay=lay,
        pex=list(zip(sch_same, pex_verdicts)), pex_lines=[format_verdict(v) for v in pex_verdicts],
        hand=hand_vs_bench(results),
    )
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True)
    OUT.write_text(env.get_template(TEMPLATE.name).render(**ctx))
    print(f"wrote {OUT}")
    ok = ctx["passed"] and all(s.passed and p.passed for s, p in ctx["pex"]) and not y["failures"] \
        and lay["drc"]["errors"] == 0 and lay["lvs"]["match"] and lay["ring"]["ok"] and lay["area"]["ok"]
    return 0 if ok else 1


def hand_vs_bench(results):
    """Hand-analysis model against the bench at tt 27 C (the model's purpose is the trend)."""
    sys.path.insert(0, str(ROOT / "analysis"))
    import hand_analysis as h
    fig = h.device_figures("tt", 27)
    sizes = h.rectifier_sizes()
    rows = []
    for r in sorted(results, key=lambda r: r.point.amp):
        if r.ok and r.corner == TYPICAL.name and r.point.temp == 27 and r.point.sweep in ("spec", "amp") \
                and r.point.amp in (1.0, 1.5, 2.0, 2.5, 3.0):
            m = h.solve_point(r.point.amp, fig, sizes)
            rows.append(dict(amp=r.point.amp, bench=r.values, model=m))
    return rows


if __name__ == "__main__":
    sys.exit(main())
