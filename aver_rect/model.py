"""Behavioural Verilog-A model of the rectifier: fit from the kit's transistor-level tables, compile, compare.

    python -m aver_rect.model [--short] [-j N] [--ref RUN_DIR]

1. runs the transistor-level cell (cells/rectifier.spice, tt/typ) through the kit's PCE bench over the
   characterisation grid (amplitude at -40/27/125 C; load and frequency at 1.5 V; a cross grid
   amplitude x load x frequency at 27 C) and writes the tables (CSV/JSON) into the run folder;
2. fits the model parameters to those tables (deterministic: fixed start, numpy Nelder-Mead, every
   cost evaluation a run of the compiled model through the same bench);
3. writes models/rectifier_params.json, runs the model over the whole grid, and writes
   docs/model_rectifier.md and docs/img/model_rectifier.png with the error and speed-up.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT, BUILD
from . import engine
from .blocks import rectifier
from .corners import TEMPS_C, TYPICAL
from .engine import Result, judge, run_parallel, write_tables
from .ngspice import run_deck, parse_results
from .spec import BENCH_DIR

MODELS = ROOT / "models"
VA = MODELS / "rectifier.va"
PARAMS = MODELS / "rectifier_params.json"
OUT = BUILD / "model"
DOC = ROOT / "docs" / "model_rectifier.md"
PNG = ROOT / "docs" / "img" / "model_rectifier.png"
KEYS = ("pce", "vout", "ripple", "t_startup", "drift")

# acceptance bounds of issue 7, at every typical-corner point
VOUT_TOL_PCT = 3.0
PCE_TOL_PT = 3.0

# the characterisation grid (tt/typ): amplitude sweep at every spec temperature (20 kOhm, 13.56 MHz);
# load and frequency sweeps at 1.5 V, 27 C; and a cross grid amplitude x load x frequency at 27 C
F0 = 13.56e6
GRID_AMPS = rectifier.SWEEP_AMPS
GRID_LOADS = rectifier.SWEEP_LOADS
GRID_FREQS = rectifier.SWEEP_FREQS
CROSS = dict(amps=(1.0, 2.0, 3.0), loads=(5e3, 20e3, 200e3), freqs=(0.5 * F0, F0, 1.5 * F0))
# the short form (CI): corners of the box, both extreme temperatures, the heaviest and lightest load
SHORT = [(1.0, 27, F0, 20e3), (3.0, 27, F0, 20e3), (2.0, 27, 1.5 * F0, 5e3), (1.0, 27, 0.5 * F0, 5e3),
         (1.5, 125, F0, 20e3), (3.0, -40, F0, 20e3), (3.0, 27, 0.5 * F0, 200e3)]

# parameter start (generic device values, not measured figures) and the fit's coordinates
START = dict(vthn=0.5, vthp=0.5, betan=2e-3, betap=1e-3, nfac=1.3, cx=1e-12, tcv=1e-3, bex=1.5)
FIXED_FROM_SPEC = ("cc", "cl")          # the brief's 40 pF caps (spec setup), not fitted


def grid_points(short=False):
    """[Point] of the comparison grid (typical corner), kit settle times via rectifier.make_point."""
    block = engine.load_block("rectifier")
    pts = {}

    def add(a, t, f, r, sweep):
        p = engine.make_point(block, rectifier.BENCH, dict(amplitude_V=a, temp=float(t), frequency_Hz=f, load_ohm=r,
                                                           sweep=sweep))
        pts.setdefault(p.id, p)

    if short:
        for a, t, f, r in SHORT:
            add(a, t, f, r, "short")
        return list(pts.values())
    for t in TEMPS_C:
        for a in GRID_AMPS:
            add(a, t, F0, 20e3, "amp")
    for r in GRID_LOADS:
        add(1.5, 27, F0, r, "load")
    for f in GRID_FREQS:
        add(1.5, 27, f, 20e3, "freq")
    for a in CROSS["amps"]:
        for r in CROSS["loads"]:
            for f in CROSS["freqs"]:
                add(a, 27, f, r, "cross")
    return list(pts.values())


def _cost(p):
    """Relative simulation cost of a point: number of time steps."""
    return p.tstop / p.tstep


# ------------------------------------------------------------------ transistor level (the kit's bench)
def _timed(fn, *args):
    t = time.perf_counter()
    res = fn(*args)
    dt = time.perf_counter() - t
    for r in res:
        r.values = dict(r.values, cpu_s=dt / len(res))
    return res


def run_reference(points, run_dir, n_jobs=None, progress=print):
    """The transistor-level cell through the kit's PCE bench, one deck per point (so each is timed)."""
    block = engine.load_block("rectifier")
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    tasks = [(f"cell {p.id}", _timed, (engine.run_deck_points, block, rectifier.BENCH, TYPICAL, [p],
                                       Path(run_dir) / f"ref_{p.id}", block.cell, f"{rectifier.BENCH}_{p.id}"))
             for p in sorted(points, key=_cost, reverse=True)]
    res = run_parallel(tasks, n_jobs, progress)
    write_tables(res, Path(run_dir) / "reference")
    return res


# ------------------------------------------------------------------ the model: compile, wrap, run
_env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(MODELS), str(BENCH_DIR)]),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def compile_model(out_dir=OUT, va=VA):
    """openvaf model.va -o out_dir/<name>.osdi; returns the .osdi path (raises on a compile error)."""
    if shutil.which("openvaf") is None:
        raise RuntimeError("openvaf is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    osdi = out_dir / (Path(va).stem + ".osdi")
    r = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True)
    if r.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed on {va}:\n{r.stdout}\n{r.stderr}")
    return osdi


def full_params(p):
    spec = engine.load_block("rectifier").spec
    return dict(p, cc=spec.setup["coupling_cap_F"], cl=spec.setup["load_cap_F"])


def write_cell(params, osdi, path, source="models/rectifier_params.json"):
    text = _env.get_template("rectifier_cell.spice.j2").render(params=full_params(params), osdi=osdi,
                                                               source=source)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return Path(path)


def run_model_deck(points, run_dir, name, cell, osdi):
    t = time.perf_counter()
    deck = _env.get_template("rectifier_model.sp.j2").render(
        title=f"rectifier model {name}", points=[dict(p.params, id=p.id) for p in points],
        cell_path=str(Path(cell).resolve()),
        cell_name="rectifier", osdi=str(Path(osdi).resolve()))
    rc, log = run_deck(deck, run_dir, name, timeout=60 + 30 * len(points))
    dt = time.perf_counter() - t
    got = parse_results(Path(log).read_text(errors="replace"))
    out = []
    bench = engine.load_block("rectifier").spec.benches[rectifier.BENCH]
    bench = replace(bench, keys=list(KEYS), checks=[c for c in bench.checks if c["key"] in KEYS])
    text = Path(log).read_text(errors="replace")
    for p in points:
        err = judge(bench, got.get(p.id), text, rc)
        vals = {} if err else dict(got[p.id], cpu_s=dt / len(points))
        out.append(Result("rectifier_model", "model", p, vals, err, str(Path(run_dir) / f"{name}.sp"), str(log)))
    return out


def run_model(points, params, osdi, run_dir, n_jobs=None, per_point=False, progress=None, tag="m"):
    """The model over points: one deck per point (timed) or cost-balanced chunks, one per job."""
    run_dir = Path(run_dir)
    cell = write_cell(params, osdi, run_dir / f"{tag}_cell.spice")
    n_jobs = n_jobs or os.cpu_count() or 1
    pts = sorted(points, key=_cost, reverse=True)
    if per_point:
        chunks = [[p] for p in pts]
    else:
        chunks, load = [[] for _ in range(min(n_jobs, len(pts)))], [0.0] * min(n_jobs, len(pts))
        for p in pts:                                   # longest first onto the least loaded deck
            i = int(np.argmin(load))
            chunks[i].append(p)
            load[i] += _cost(p)
    tasks = [(f"model {tag} {i}", run_model_deck, (c, run_dir, f"{tag}_{i:02d}", cell, osdi))
             for i, c in enumerate(chunks)]
    return run_parallel(tasks, n_jobs, progress or (lambda s: None))


# ------------------------------------------------------------------ fit
def errors(ref, mod):
    """{point id: (Vout error %, PCE error in points)}; None where either side failed."""
    m = {r.point.id: r for r in mod}
    out = {}
    for r in ref:
        q = m.get(r.point.id)
        if not r.ok or q is None or not q.ok:
            out[r.point.id] = None
            continue
        out[r.point.id] = (100 * (q.values["vout"] - r.values["vout"]) / r.values["vout"],
                           q.values["pce"] - r.values["pce"])
    return out


# fit coordinates: x -> parameters (log for the scale factors)
COORDS = {
    "vthn": (lambda v: v, lambda x: x, 0.1),
    "vthp": (lambda v: v, lambda x: x, 0.1),
    "betan": (np.log, np.exp, 0.5),
    "betap": (np.log, np.exp, 0.5),
    "nfac": (lambda v: v, lambda x: min(max(x, 1.0), 3.0), 0.2),
    "cx": (lambda v: np.log(v / 1e-12), lambda x: 1e-12 * np.exp(x), 0.7),
    "tcv": (lambda v: 1e3 * v, lambda x: 1e-3 * x, 0.5),
    "bex": (lambda v: v, lambda x: x, 0.5),
}


def nelder_mead(f, x0, steps, max_eval=120, tol=1e-3, progress=print):
    """Plain Nelder-Mead (numpy), axis-aligned start simplex: deterministic for a deterministic f."""
    n = len(x0)
    pts = [np.array(x0, float)] + [np.array(x0, float) + np.eye(n)[i] * steps[i] for i in range(n)]
    vals = [f(p) for p in pts]
    n_eval = len(pts)
    while n_eval < max_eval:
        order = np.argsort(vals)
        pts, vals = [pts[i] for i in order], [vals[i] for i in order]
        progress(f"  fit: {n_eval} evaluations, cost {vals[0]:.4g}")
        if abs(vals[-1] - vals[0]) <= tol * (abs(vals[0]) + 1e-9):
            break
        c = np.mean(pts[:-1], axis=0)
        xr = c + (c - pts[-1]); fr = f(xr); n_eval += 1
        if fr < vals[0]:
            xe = c + 2 * (c - pts[-1]); fe = f(xe); n_eval += 1
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = c + 0.5 * (pts[-1] - c) if fr >= vals[-1] else c + 0.5 * (xr - c)
            fc = f(xc); n_eval += 1
            if fc < min(fr, vals[-1]):
                pts[-1], vals[-1] = xc, fc
            else:                                       # shrink towards the best
                for i in range(1, n + 1):
                    pts[i] = pts[0] + 0.5 * (pts[i] - pts[0])
                    vals[i] = f(pts[i]); n_eval += 1
    i = int(np.argmin(vals))
    return pts[i], vals[i], n_eval


def fit(ref, osdi, run_dir, n_jobs=None, start=None, progress=print, max_eval=(80, 30)):
    """Fit the parameters to the reference results in two stages: 27 C (switches, slope, parasitic) on
    every 27 C point, then the temperature coefficients on the -40/125 C amplitude sweeps."""
    ref = [r for r in ref if r.ok]
    params = dict(start or START)
    counter = [0]

    def cost_of(names, pts):
        def f(x):
            p = dict(params)
            for k, xi in zip(names, x):
                p[k] = float(COORDS[k][1](xi))
            counter[0] += 1
            mod = run_model([r.point for r in pts], p, osdi, run_dir, n_jobs, tag=f"fit{counter[0]:04d}")
            e = errors(pts, mod)
            if any(v is None for v in e.values()):
                return 1e6
            a = np.array(list(e.values()))
            z = np.concatenate([a[:, 0] / VOUT_TOL_PCT, a[:, 1] / PCE_TOL_PT])
            # mean square plus a soft max: the acceptance test is per point
            return float(np.mean(z ** 2) + 0.1 * np.max(z ** 2))
        return f

    stages = [(("vthn", "vthp", "betan", "betap", "nfac", "cx"), [r for r in ref if r.point.temp == 27]),
              (("tcv", "bex"), [r for r in ref if r.point.temp != 27])]
    log = []
    for (names, pts), n_max in zip(stages, max_eval):
        x0 = [COORDS[k][0](params[k]) for k in names]
        steps = [COORDS[k][2] for k in names]
        progress(f"fit stage {', '.join(names)} on {len(pts)} points")
        x, c, n = nelder_mead(cost_of(names, pts), x0, steps, n_max, progress=progress)
        for k, xi in zip(names, x):
            params[k] = float(COORDS[k][1](xi))
        log.append(dict(parameters=list(names), points=len(pts), evaluations=n, cost=c))
        # fit decks are throw-away: keep the folder small
        for d in Path(run_dir).glob("fit*"):
            d.unlink()
    return params, log


# ------------------------------------------------------------------ tables, comparison, report
def load_reference(run_dir):
    """Results back from a reference run's reference.json (so a fit can be re-run on the same tables)."""
    block = engine.load_block("rectifier")
    out = []
    for row in json.loads((Path(run_dir) / "reference.json").read_text()):
        p = engine.make_point(block, rectifier.BENCH, {k: row[k] for k in ("amplitude_V", "temp", "frequency_Hz",
                                                                           "load_ohm", "sweep")})
        vals = {k: row[k] for k in KEYS + ("cpu_s",) if row.get(k) is not None}
        out.append(Result(row["bench"], row["corner"], p, vals if not row["error"] else {}, row["error"],
                          row["deck"], row["log"]))
    return out


def load_params(path=PARAMS):
    return json.loads(Path(path).read_text())["parameters"]


def compare(ref, mod):
    """Rows of the comparison, and the summary (max errors, failing points, speed-up)."""
    e = errors(ref, mod)
    m = {r.point.id: r for r in mod}
    rows = []
    for r in sorted(ref, key=lambda r: (["amp", "load", "freq", "cross", "short"].index(r.point.sweep),
                                        r.point.temp, r.point.amplitude_V, r.point.load_ohm, r.point.frequency_Hz)):
        q = m.get(r.point.id)
        ev = e[r.point.id]
        ok = ev is not None and abs(ev[0]) <= VOUT_TOL_PCT and abs(ev[1]) <= PCE_TOL_PT
        rows.append(dict(id=r.point.id, sweep=r.point.sweep, amp=r.point.amplitude_V, load=r.point.load_ohm,
                         freq=r.point.frequency_Hz, temp=r.point.temp, ref=r.values, mod=q.values if q else {},
                         err=ev, ok=ok, why=r.error or (q.error if q else "model point missing")))
    good = [x for x in rows if x["err"] is not None]
    t_ref = sum(x["ref"].get("cpu_s", 0) for x in good)
    t_mod = sum(x["mod"].get("cpu_s", 0) for x in good)
    summ = dict(points=len(rows), failed=[x["id"] for x in rows if not x["ok"]],
                max_vout_pct=max((abs(x["err"][0]) for x in good), default=float("nan")),
                max_pce_pt=max((abs(x["err"][1]) for x in good), default=float("nan")),
                t_ref_s=t_ref, t_mod_s=t_mod, speedup=t_ref / t_mod if t_mod else float("nan"))
    for key, i in (("worst_vout", 0), ("worst_pce", 1)):
        w = max(good, key=lambda x: abs(x["err"][i]), default=None)
        summ[key] = w["id"] if w else None
    return rows, summ


def plot(rows, path=PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 3, figsize=(11, 5.6))
    cols = {-40: "tab:blue", 27: "tab:green", 125: "tab:red"}
    groups = [("amp", "amp", "A (V, differential peak)", 1, None),
              ("load", "load", "R_L (kΩ)", 1e-3, "log"), ("freq", "freq", "f (MHz)", 1e-6, None)]
    for j, (sweep, key, label, scale, xs) in enumerate(groups):
        for t in sorted({x["temp"] for x in rows if x["sweep"] == sweep}):
            # the nominal point (1.5 V, 20 kOhm, 13.56 MHz, 27 C) is simulated once, in the amplitude sweep
            nominal = lambda x: sweep != "amp" and (x["amp"], x["load"], x["freq"], x["temp"]) == (1.5, 20e3, F0, t)
            sel = sorted((x for x in rows if (x["sweep"] == sweep or nominal(x)) and x["temp"] == t
                          and x["err"] is not None), key=lambda x: x[key])
            if not sel:
                continue
            xv = [x[key] * scale for x in sel]
            for i, q in enumerate(("vout", "pce")):
                ax[i, j].plot(xv, [x["ref"][q] for x in sel], "o", color=cols.get(t, "k"), ms=4,
                              label=f"cell {t:g} °C")
                ax[i, j].plot(xv, [x["mod"][q] for x in sel], "-", color=cols.get(t, "k"),
                              label=f"model {t:g} °C")
        for i, q in enumerate(("Vout (V)", "PCE (%)")):
            ax[i, j].set_xlabel(label)
            ax[i, j].set_ylabel(q)
            ax[i, j].grid(alpha=0.3)
            if xs:
                ax[i, j].set_xscale(xs)
    ax[0, 0].legend(fontsize=7)
    fig.suptitle("rectifier: transistor level (markers) vs Verilog-A model (lines), tt/typ", fontsize=10)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _fmt(v, f):
    return "—" if v is None else format(v, f)


def report_md(rows, summ, params, fit_log):
    p = params
    ok = not summ["failed"]
    L = ["# Rectifier behavioural model (Verilog-A) against the transistor-level cell", "",
         "Generated by `make model` (`python -m aver_rect.model`); do not edit by hand. The model is "
         "`models/rectifier.va` (module `rectifier_va`, pins RFP RFN VOUT VSS), compiled with OpenVAF and loaded "
         "in ngspice through a wrapper `.subckt rectifier` (`models/rectifier_cell.spice.j2`). Both run through the "
         "same drive, load, transient and measurements (`benches/_rectifier_point.j2`): differential drive A/2 per "
         "side in antiphase, R_L on VOUT, Vout and PCE over an integer number of settled cycles, tt/typ corner.",
         "",
         "## Structure",
         "",
         "The cell's topology with each transistor replaced by a smooth, symmetric charge-sheet (EKV-style) switch: "
         "coupling capacitors `cc` RFP–X and RFN–Y, output capacitor `cl`, a parasitic `cx` on each switch node; "
         "NMOS-like switches X/Y–VSS and PMOS-like switches X/Y–VOUT, each gated by the opposite node. A switch "
         "carries `I = 2·n·β·Ut²·[F((Vp−Vs)/Ut) − F((Vp−Vd)/Ut)]`, `Vp = (Vg − vth)/n`, `F(x) = ln²(1+e^(x/2))`: "
         "sub-threshold below `vth`, on-resistance `1/(β·(Vgs−vth))`, and reverse conduction when a cross-coupled "
         "gate still overdrives a switch after the peak. Temperature: `vth − tcv·(T−27 °C)`, "
         "`β·(T/Tnom)^(−bex)`.", "",
         "## Fitted parameters", "",
         "Fitted by numpy Nelder–Mead (fixed start, deterministic) to the transistor-level tables of the reference "
         "run (`reference.csv` in its run folder, named on the terminal); every cost evaluation runs the compiled "
         "model through the bench. "
         "Cost: mean square of (Vout error / 3 %, PCE error / 3 points) plus 0.1 × its maximum.", "",
         "| parameter | value | meaning |", "|---|---|---|",
         f"| vthn | {p['vthn']:.4f} V | NMOS switch threshold-like voltage |",
         f"| vthp | {p['vthp']:.4f} V | PMOS switch threshold-like voltage (magnitude) |",
         f"| betan | {p['betan'] * 1e3:.4g} mA/V² | NMOS transconductance factor (R_on ≈ {1 / (p['betan'] * (1.5 - p['vthn'])):.0f} Ω at 1.5 V overdrive) |",
         f"| betap | {p['betap'] * 1e3:.4g} mA/V² | PMOS transconductance factor (R_on ≈ {1 / (p['betap'] * (1.5 - p['vthp'])):.0f} Ω at 1.5 V overdrive) |",
         f"| nfac | {p['nfac']:.4f} | sub-threshold slope factor (reverse leakage) |",
         f"| cx | {p['cx'] * 1e12:.4g} pF | parasitic capacitance of each switch node |",
         f"| tcv | {p['tcv'] * 1e3:.4g} mV/K | threshold temperature coefficient |",
         f"| bex | {p['bex']:.4g} | mobility temperature exponent |",
         f"| cc, cl | {full_params(p)['cc'] * 1e12:.4g} pF | coupling and output capacitors, from the spec setup (not fitted) |",
         "", "| fit stage | points | evaluations | final cost |", "|---|---|---|---|"]
    for s in fit_log:
        L.append(f"| {', '.join(s['parameters'])} | {s['points']} | {s['evaluations']} | {s['cost']:.2g} |")
    L += ["", "## Result", "",
          f"**{'PASS' if ok else 'FAIL'}**: {summ['points'] - len(summ['failed'])}/{summ['points']} points within "
          f"Vout ±{VOUT_TOL_PCT:g} % and PCE ±{PCE_TOL_PT:g} points. Largest Vout error "
          f"{summ['max_vout_pct']:.2f} % (`{summ['worst_vout']}`), largest PCE error {summ['max_pce_pt']:.2f} points "
          f"(`{summ['worst_pce']}`).", "",
          "Speed: `make model` prints the wall time of the transistor-level cell and of the model over these points "
          "(one deck per point, same time steps; deck start-up included on both sides) and their ratio on the "
          "terminal; run times stay out of this committed report, which a re-run leaves unchanged.", "",
          "![model vs cell](img/model_rectifier.png)", "",
          "## Every point (tt/typ)", "",
          "| sweep | A (V) | R_L (kΩ) | f (MHz) | T (°C) | Vout cell (V) | Vout model (V) | ΔVout (%) | PCE cell (%) | "
          "PCE model (%) | ΔPCE (pt) | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for x in rows:
        r, m, e = x["ref"], x["mod"], x["err"]
        L.append(f"| {x['sweep']} | {x['amp']:g} | {x['load'] / 1e3:g} | {x['freq'] / 1e6:.2f} | {x['temp']:g} | "
                 f"{_fmt(r.get('vout'), '.4f')} | {_fmt(m.get('vout'), '.4f')} | {_fmt(e and e[0], '+.2f')} | "
                 f"{_fmt(r.get('pce'), '.2f')} | {_fmt(m.get('pce'), '.2f')} | {_fmt(e and e[1], '+.2f')} | "
                 f"{'ok' if x['ok'] else '**FAIL** ' + (x['why'] or '')} |")
    L += ["", "Limits of the model: typical corner only (tt/typ); the caps are ideal and linear; ripple and start-up "
          "are measured by the same bench but not fitted or checked here.", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="aver_rect.model", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--short", action="store_true",
                    help="short comparison (7 points) with the committed parameters: no fit, no docs")
    ap.add_argument("--ref", default=None, help="reuse the transistor-level tables of this run folder")
    ap.add_argument("--no-fit", action="store_true", help="use models/rectifier_params.json as it is")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    run_dir = OUT / "runs" / (time.strftime("%Y%m%d-%H%M%S") + ("-short" if args.short else ""))
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(OUT)
    print(f"compiled {VA.relative_to(ROOT)} -> {osdi}")
    points = grid_points(args.short)
    if args.ref:
        ref_dir = Path(args.ref)
        ref = load_reference(ref_dir)
    else:
        ref_dir = run_dir
        print(f"transistor level: {len(points)} points, run folder {run_dir}")
        ref = run_reference(points, run_dir, args.jobs)
    bad = [r for r in ref if not r.ok]
    for r in bad:
        print(f"reference point {r.point.id} FAILED: {r.error} ({r.log})")
    if args.short or args.no_fit:
        stored = json.loads(PARAMS.read_text())
        params, fit_log = stored["parameters"], stored["fit"]
    else:
        params, fit_log = fit(ref, osdi, run_dir / "fit", args.jobs)
        # rounded to what they mean: a re-run of the deterministic fit leaves the committed file as it was
        params = {k: float(f"{v:.5g}") for k, v in params.items()}
        fit_log = [dict(s, cost=float(f"{s['cost']:.2g}")) for s in fit_log]
        PARAMS.write_text(json.dumps(dict(parameters=params, fit=fit_log), indent=1) + "\n")
        print(f"wrote {PARAMS.relative_to(ROOT)} (fitted to the reference run {ref_dir})")
    mod = run_model(points, params, osdi, run_dir / "model", args.jobs, per_point=True)
    write_tables(mod, run_dir / "model_results")
    rows, summ = compare(ref, mod)
    for x in rows:
        e = x["err"]
        print(f"{x['id']:>24}  dVout {_fmt(e and e[0], '+6.2f')} %  dPCE {_fmt(e and e[1], '+6.2f')} pt  "
              f"{'ok' if x['ok'] else 'FAIL ' + x['why']}")
    print(f"max |dVout| {summ['max_vout_pct']:.2f} %, max |dPCE| {summ['max_pce_pt']:.2f} pt, "
          f"speed-up {summ['speedup']:.1f}x, {len(summ['failed'])} point(s) out of bounds")
    if not args.short:
        DOC.write_text(report_md(rows, summ, params, fit_log))
        plot(rows)
        print(f"wrote {DOC.relative_to(ROOT)}, {PNG.relative_to(ROOT)}")
    return 1 if summ["failed"] or bad else 0


if __name__ == "__main__":
    sys.exit(main())
