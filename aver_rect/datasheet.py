"""One datasheet for every block: run every corner × temperature (with the block's sweeps), the Monte Carlo,
the block's own extras and the layout sign-off, then render datasheet/<block>.md.j2 into docs/datasheet_<block>.md.

The shared pieces (rows table, worst case per corner, Monte Carlo, hand-vs-sim, sign-off) are macros in
datasheet/_shared.md.j2; plots go to docs/img/. Committed outputs carry no run path, run time or machine path:
those are printed on the terminal.

    python -m aver_rect datasheet --block NAME|all [--runs 300] [-j N]
"""
import time
from collections import defaultdict

import jinja2
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ROOT  # noqa: E402
from . import engine  # noqa: E402
from .check import bound, evaluate, failing_row, format_verdict, format_yield, in_condition  # noqa: E402,F401 (blocks use ds.evaluate)
from .corners import TEMPS_C, TYPICAL, Corner, block_corners  # noqa: E402,F401 (blocks use ds.Corner)
from .spec import unmet_rows  # noqa: E402

IMG = ROOT / "docs" / "img"
TEMPLATES = ROOT / "datasheet"
TEMP_COLOURS = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
# matplotlib writes its version into a PNG's metadata: leave it out so a re-run leaves the file as it was
PNG_META = {"Software": None}


def out_path(block):
    return ROOT / "docs" / f"datasheet_{block}.md"


# ---------------------------------------------------------------- plots
def save(fig, name):
    IMG.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(IMG / name, dpi=80, metadata=PNG_META)
    plt.close(fig)
    return f"img/{name}"


def limit_lines(ax, row, horizontal=True, span=None):
    """A row's limit (red dashed) and, where it was revised, the brief's figure (grey dotted); over `span`
    (x range) when the row holds only there."""
    def line(v, **kw):
        if not horizontal:
            ax.axvline(v, **kw)
        elif span:
            ax.hlines(v, span[0], span[1], **kw)
        else:
            ax.axhline(v, **kw)
    where = f" ({row.id})" if span else ""
    for k, v in row.limit.items():
        line(v, color="red", ls="--", lw=1.5, label=f"limit {'≥' if k == 'min' else '≤'} {v:g} {row.unit}{where}")
    for k, v in row.brief.items():
        if row.limit.get(k) != v:
            line(v, color="grey", ls=":", lw=1.5, label=f"brief {v:g} {row.unit}{where}")


def plot_vs_param(spec, results, param, xlabel, keys, name, keep=lambda r: True):
    """One panel per figure against a parameter: every corner × temperature (typical thick), every row that
    judges the figure drawn as its limit over the parameter range the row holds."""
    fig, axes = plt.subplots(1, len(keys), figsize=(4.2 * len(keys), 3.8))
    curves = defaultdict(list)
    for r in results:
        if r.ok and keep(r) and r.point.temp in TEMPS_C:
            curves[(r.corner, r.point.temp)].append(r)
    for ax, key in zip(np.atleast_1d(axes), keys):
        for (corner, temp), rs in sorted(curves.items()):
            rs.sort(key=lambda r: r.point.params[param])
            typ = corner == TYPICAL.name
            ax.plot([r.point.params[param] for r in rs], [r.values[key] for r in rs], color=TEMP_COLOURS.get(temp, "k"),
                    lw=2 if typ else 0.6, alpha=1 if typ else 0.35, label=f"tt/typ {temp:g} °C" if typ else None)
        rows = [row for row in spec.spice_rows() if row.measure == key and row.bench == results[0].bench]
        unit = rows[0].unit if rows else ""
        for row in rows:
            xs = row.condition.get(param)
            limit_lines(ax, row, span=(min(xs) - 0.08, max(xs) + 0.08) if xs else None)
        ax.set(xlabel=xlabel, ylabel=f"{key} ({unit})" if unit else key, title=f"{key} (thin: other corners)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    return save(fig, name)


def sweep_table(results, keep, param, scale):
    """[(x, pce, vout)] of a sweep at the typical corner, 27 C."""
    return sorted((r.point.params[param] * scale, r.values["pce"], r.values["vout"]) for r in results
                  if r.ok and r.point.temp == 27 and keep(r))


def plot_sweep(pts, xlabel, logx, name, title):
    fig, ax = plt.subplots(figsize=(5, 3.5))
    if pts:
        x, pce, vout = zip(*pts)
        l1 = ax.plot(x, pce, "o-", label="PCE (%)")
        ax2 = ax.twinx()
        l2 = ax2.plot(x, vout, "s--", color="tab:orange", label="Vout (V)")
        ax2.set_ylabel("Vout (V)")
        ax.legend(l1 + l2, [ln.get_label() for ln in l1 + l2], fontsize=7, loc="lower center")
    if logx:
        ax.set_xscale("log")
    ax.set(xlabel=xlabel, ylabel="PCE (%)", title=title)
    ax.grid(alpha=0.3)
    return save(fig, name)


def plot_startup(run_dir, r, name, title):
    data = np.loadtxt(engine.wave_file(run_dir, r, "waves"))
    t, v = data[:, 0] * 1e6, data[:, 1]
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(t, v, lw=0.8, label="V(VOUT)")
    ax.axhline(0.9 * r.values["vout"], color="grey", ls=":", label="90 % of final Vout")
    ax.axvline(r.values["t_startup"], color="tab:green", ls="--", label=f"t90 = {r.values['t_startup']:.2f} µs")
    ax.set(xlabel="time (µs)", ylabel="V (V)", title=title)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    return save(fig, name)


def plot_mc(spec, mc_results, name):
    """Histogram of every row the Monte Carlo judges, per Monte Carlo point, with the limits drawn."""
    rows = [row for row in spec.spice_rows() if row.bench == spec.monte_carlo["bench"]]
    rows = [row for row in rows if any(r.ok and in_condition(spec, row, r, True) for r in mc_results)]
    first = {}
    for row in rows:                    # one panel per figure: the first (tightest, typical) row that judges it
        first.setdefault(row.measure, row)
    rows = list(first.values())
    fig, axes = plt.subplots(1, len(rows), figsize=(3.6 * len(rows), 3.4))
    n = len({r.seed for r in mc_results})
    for ax, row in zip(np.atleast_1d(axes), rows):
        for pid in dict.fromkeys(r.point.id for r in mc_results):
            vals = [r.values[row.measure] for r in mc_results if r.ok and r.point.id == pid
                    and in_condition(spec, row, r, True)]
            if vals:
                ax.hist(vals, bins=20, alpha=0.6, label=pid)
        limit_lines(ax, row, horizontal=False)
        ax.set(xlabel=f"{row.figure} ({row.unit})", ylabel="runs", title=f"{row.id}, {n} runs")
        ax.legend(fontsize=6)
    return save(fig, name)


# ---------------------------------------------------------------- tables
def stress_table(results):
    """Largest stress per device over every point, with the point: MOS (st_*: |Vgs| |Vds| |Vgd| |Vdb| |Vsb|) and
    cap_cmim (cv_*: |V| across it), by device name."""
    worst = {}
    for r in results:
        if not r.ok:
            continue
        for k, v in r.values.items():
            if (k.startswith("st_") or k.startswith("cv_")) and (k not in worst or v > worst[k][0]):
                worst[k] = (v, f"{r.corner} {r.point.temp:g} °C, A = {r.point.amplitude_V:g} V")
    return [dict(device=k[3:], kind="MOS" if k.startswith("st_") else "cap_cmim", value=v, where=w)
            for k, (v, w) in sorted(worst.items())]


def corner_table(spec, results):
    """Worst case of each row per corner (over the temperatures): [(corner, {row id: verdict})]."""
    by = defaultdict(list)
    for r in results:
        by[r.corner].append(r)
    return [(c.name, {v.row.id: v for v in evaluate(spec, by[c.name]) if v.counts})
            for c in block_corners(spec.libraries) if c.name in by]


def limit_text(row):
    return bound(row.limit, row.unit)


def condition_text(row):
    """A row's condition in words, for the rows table."""
    parts = []
    for k, v in row.condition.items():
        if k == "corners":
            parts.append({"all": "every corner", "typical": "typical corner"}.get(v) if isinstance(v, str)
                         else f"corners {', '.join(v)}")
        elif k == "temps_C":
            parts.append("/".join(f"{t:g}" for t in v) + " °C")
        elif k == "codes":
            parts.append(f"codes {min(v)}–{max(v)}" if v == list(range(min(v), max(v) + 1)) else f"codes {v}")
        else:
            name, _, unit = k.rpartition("_")
            parts.append(f"{name} " + ", ".join(f"{x:g}" for x in v) + f" {unit}")
    return "; ".join(parts)


def render(block, ctx):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["bound"] = lambda lim, unit: bound(lim, unit)
    env.filters["num"] = lambda x, fmt="%.4g": "—" if x is None else fmt % x
    env.globals.update(condition_text=condition_text)
    return env.get_template(f"{block}.md.j2").render(**ctx)


# ---------------------------------------------------------------- the whole datasheet
def build(name, n_runs=300, n_jobs=None, progress=print, corners=None, signoff=True, out=None, reuse_run=None,
          reuse_mc=None):
    """Run everything the datasheet shows for one block and write docs/datasheet_<block>.md; returns the context.

    reuse_run / reuse_mc: folders of an earlier `run --corners all` / `mc` of the same block whose points are
    taken instead of simulated again, only when every point of the plan is there with the fingerprint it has
    now (engine.reuse_run: same decks, same netlists); anything else is refused."""
    import sys
    t0 = time.time()
    block = engine.load_block(name)
    spec = block.spec
    plan = [(c, None) for c in (corners or block_corners(spec.libraries))]
    progress(f"== {name}: every corner × temperature, with the block's sweeps")
    if reuse_run:
        run = engine.reuse_run(block, plan, reuse_run, sweeps=True)
        progress(f"reused {len(run.results)} points of {engine.rel(reuse_run)}: every deck and netlist as now")
    else:
        run = engine.run(block, plan, n_jobs, sweeps=True, progress=progress)
    progress(engine_report(run))
    mc = None
    if spec.monte_carlo:
        progress(f"== {name}: Monte Carlo, {n_runs} runs")
        if reuse_mc:
            y, mc_res, _ = engine.reuse_mc(block, n_runs, reuse_mc)
            progress(f"reused {len(mc_res)} Monte Carlo points of {engine.rel(reuse_mc)}: every deck and netlist as now")
        else:
            y, mc_res, _ = engine.run_mc(block, n_runs, n_jobs, progress=progress)
        progress(format_yield(y))
        mc = (y, mc_res)
    lay = signoff_section(block, n_jobs, progress) if signoff else None
    ctx = dict(block=name, spec=spec, run=run, verdicts=run.verdicts, extra=run.extra,
               lines=[format_verdict(v) for v in run.verdicts + run.extra],
               n_points=len(run.results), n_failed=sum(not r.ok for r in run.results),
               n_corners=len({r.corner for r in run.results}),
               corners=corner_table(spec, [r for r in run.results]), lay=lay,
               y=mc[0] if mc else None, yield_line=format_yield(mc[0]) if mc else "",
               mc_png=plot_mc(spec, mc[1], f"{name}_mc.png") if mc else None,
               seeds=(spec.monte_carlo.get("seed0"), spec.monte_carlo.get("seed0", 0) + n_runs - 1), n_runs=n_runs)
    own = block.hook("datasheet")
    if own:
        ctx.update(own(sys.modules[__name__], run, mc, engine.new_run_dir(None, name, "datasheet-extras")))
    ctx["passed"] = run.passed and (not mc or not mc[0]["failures"]) and (lay is None or lay["passed"])
    ctx["listed"] = set(unmet_rows(name))
    if mc and ctx["listed"] & set(mc[0].get("rows", [])):
        y = mc[0]
        other = [s for s, why in y["failures"].items() if any(failing_row(w) not in ctx["listed"] for w in why)]
        ctx["yield_line"] += (f"\n    the same runs judged without the listed misses ({', '.join(sorted(ctx['listed']))}, "
                              f"spec/unmet.yaml): {y['runs'] - len(other)}/{y['runs']} pass")
    out = out or out_path(name)
    out.write_text(render(name, ctx))
    progress(f"wrote {engine.rel(out)} ({time.time() - t0:.0f} s; run folder {engine.rel(run.run_dir)})")
    return ctx


def engine_report(run):
    from .check import report
    return report(run.verdicts + run.extra)


def signoff_section(block, n_jobs, progress):
    """The block's layout sign-off (aver_rect.layout.signoff: DRC, LVS, own checks, area, C-only and R+C
    extraction re-simulated against every row beside the schematic), for a block with a layout generator."""
    from . import layout
    if not (ROOT / "layout" / f"{block.name}.py").is_file():
        return None
    progress(f"== {block.name}: layout sign-off (DRC, LVS, checks, area, C-only and R+C extraction, re-simulation)")
    lay = layout.signoff(block.name, n_jobs=n_jobs, progress=progress, views=True)
    progress("\n".join([f"sign-off {'PASS' if lay['ok'] else 'FAIL'}"] + [f"  FAILED {f}" for f in lay["failures"]]))
    lay["passed"] = lay["ok"]
    return lay
