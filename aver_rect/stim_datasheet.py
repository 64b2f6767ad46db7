"""The stimulator datasheet: every corner (MOS x RES, cap typ) at -40/27/125 C, the fixed-seed Monte Carlo and its
repeat check, then datasheet/stimulator.md.j2 -> docs/datasheet_stimulator.md with docs/img/stimulator_*.png.

    python -m aver_rect.stimulator datasheet [--runs 300] [-j N]
"""
import math
import re
import statistics
import time
from collections import defaultdict
from pathlib import Path

import jinja2
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import ROOT, BUILD  # noqa: E402
from . import stimulator as st  # noqa: E402
from .ngspice import pdk_path, run_deck  # noqa: E402
from .spec import load_spec  # noqa: E402

OUT = ROOT / "docs" / "datasheet_stimulator.md"
IMG = ROOT / "docs" / "img"
TEMPLATE = ROOT / "datasheet" / "stimulator.md.j2"
HAND_SAT, HAND_SW = 0.3, 0.1   # hand analysis 7: ~0.3 V mirror saturation, ~0.1 V switch (headroom budget)
VOV_HAND = 0.2          # mirror overdrive assumed by the hand estimate (docs/stimulator_notes.md, hand analysis 7)
IV_CODES = (1, 5, 10, 15)


def _save(fig, name):
    IMG.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(IMG / name, dpi=80)
    plt.close(fig)
    return f"img/{name}"


def _limits(ax, row, scale=1.0):
    for k, v in row.limit.items():
        ax.axhline(v * scale, color="red", ls="--", lw=1, label=f"limit {v:g} {row.unit}")
    for k, v in row.brief.items():
        if row.limit.get(k) != v:
            ax.axhline(v * scale, color="grey", ls=":", lw=1, label=f"brief {v:g} {row.unit}")


# ------------------------------------------------------------------ hand predictions
def pdk_mismatch():
    """(A_vt in V*um, A_beta as a fraction*um) of sg13_hv_nmos from the PDK's mismatch library."""
    text = pdk_path("libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib").read_text()
    get = lambda k: float(re.search(rf"{k}\s*=\s*([0-9.eE+-]+)", text).group(1))
    return get("sg13g2_hv_nmos_delvto_mm"), get("sg13g2_hv_nmos_factuo_mm")


def _mirror_area(cell_file, inst="XM"):
    """Gate area (um^2) of the mirror device(s) in a cell file: w*l*m of the instance (n -> m={n} handled by caller)."""
    line = next(l for l in Path(cell_file).read_text().splitlines() if l.startswith(inst + " "))
    w = float(re.search(r"w=([0-9.]+)u", line).group(1))
    l = float(re.search(r"l=([0-9.]+)u", line).group(1))
    m = re.search(r"m=([0-9.]+)(\s|$)", line)
    return w * l * (float(m.group(1)) if m else 1.0)


def hand_sigma(code, a_ref=None):
    """Hand estimate of sigma(I)/I (%) for a code: Pelgrom per device (sigma^2 = ((2 A_vt/Vov)^2 + A_b^2)/WL),
    output branch 5*code E against the reference device, uncorrelated. a_ref None -> the reference as built."""
    avt, ab = pdk_mismatch()
    a_e = _mirror_area(ROOT / "cells" / "stim_unit.spice")
    a_ref = a_ref or _mirror_area(ROOT / "cells" / "stim_ref.spice")
    k2 = (2 * avt / VOV_HAND) ** 2 + ab ** 2
    units = round(st.LSB_A / st.IREF_A) * code
    return 100 * math.sqrt(k2 / (units * a_e) + k2 / a_ref), a_e, a_ref


# ------------------------------------------------------------------ plots
def _by(results, bench):
    return [r for r in results if r.bench == bench and r.ok]


def plot_current(results, spec):
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    curves = defaultdict(list)
    for r in _by(results, "stimulator_linearity"):
        curves[(r.corner, r.point.temp, r.point.vdd)].append((r.point.code, r.values["i_cath_uA"],
                                                                r.values["i_anod_uA"], r.values["code_error"]))
    for (corner, temp, vdd), pts in sorted(curves.items()):
        pts.sort()
        c, ic, ia, err = map(np.array, zip(*pts))
        typ = corner == st.TYPICAL.name and temp == 27
        kw = dict(lw=2 if typ else 0.5, alpha=1 if typ else 0.3)
        axes[0].plot(c, -ic, color="tab:blue", label=f"cathodic tt 27 °C {vdd:g} V" if typ else None, **kw)
        axes[0].plot(c, ia, color="tab:orange", label=f"anodic tt 27 °C {vdd:g} V" if typ else None, **kw)
        axes[1].plot(c, err, color="tab:green" if vdd < 3 else "tab:purple",
                     label=f"tt 27 °C {vdd:g} V" if typ else None, **kw)
    codes = np.arange(0, 16)
    axes[0].plot(codes, 1e6 * st.LSB_A * codes, "k:", lw=1, label="ideal ±5 µA × code")
    axes[0].plot(codes, -1e6 * st.LSB_A * codes, "k:", lw=1)
    axes[0].set(xlabel="code", ylabel="electrode current (µA, average over the phase)",
                title="Output current vs code (thin: 15 corners × 3 temps × 2 VDD)")
    _limits(axes[1], spec.row("accuracy"))
    axes[1].set(xlabel="code", ylabel="code error (%)", title="Accuracy (extreme of 6 deviations) vs code")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return _save(fig, "stimulator_current_vs_code.png")


def plot_charge(results, spec):
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    curves = defaultdict(list)
    for r in _by(results, "stimulator_charge"):
        curves[(r.corner, r.point.temp, r.point.vdd)].append((r.point.code, r.values["qc_nC"], r.values["qa_nC"],
                                                                r.values["imbalance"]))
    for (corner, temp, vdd), pts in sorted(curves.items()):
        pts.sort()
        c, qc, qa, imb = map(np.array, zip(*pts))
        typ = corner == st.TYPICAL.name and temp == 27
        kw = dict(lw=2 if typ else 0.5, alpha=1 if typ else 0.3)
        axes[0].plot(c, qc, color="tab:blue", label=f"cathodic tt 27 °C {vdd:g} V" if typ else None, **kw)
        axes[0].plot(c, qa, color="tab:orange", ls="--", label=f"anodic tt 27 °C {vdd:g} V" if typ else None, **kw)
        axes[1].plot(c, imb, color="tab:green" if vdd < 3 else "tab:purple",
                     label=f"tt 27 °C {vdd:g} V" if typ else None, **kw)
    codes = np.arange(0, 16)
    axes[0].plot(codes, 1e9 * st.LSB_A * codes * st.T_PHASE, "k:", lw=1, label="ideal 5 µA × code × 50 µs")
    axes[0].set(xlabel="code", ylabel="charge per phase (nC)", title="Charge per phase (thin: corners)")
    _limits(axes[1], spec.row("charge_imbalance"))
    axes[1].set(xlabel="code", ylabel="|Qc + Qa| / |Qc| (%)", title="Charge imbalance vs code")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return _save(fig, "stimulator_charge.png")


def run_iv(run_dir, cell, codes=IV_CODES, vdd=2.0):
    """Typical-corner I(V) of the compliance bench (27 C, VDD 2.0 V) for the plot: {code: (v, i_uA)}."""
    pts = [st.Point(st._pid(vdd, c, 27), vdd, c, 27.0) for c in codes]
    deck = st.render(st.COMPLIANCE_BENCH, st.TYPICAL, pts, Path(cell).resolve(), dump="iv")
    run_deck(deck, run_dir, "stimulator_compliance_iv")
    out = {}
    for p in pts:
        f = Path(run_dir) / f"iv_{p.id}.txt"
        if f.is_file():
            d = np.loadtxt(f)
            out[p.code] = (d[:, 0], d[:, 1])
    return out


def plot_compliance(results, iv):
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for code, (v, i) in sorted(iv.items()):
        line, = axes[0].plot(v, i, label=f"code {code}")
        axes[0].axvline(st.needed_voltage(code), color=line.get_color(), ls=":", lw=1)
        axes[0].axhline(0.95 * 1e6 * st.LSB_A * code, color=line.get_color(), ls="--", lw=0.6)
    axes[0].set(xlabel="electrode voltage ELB − ELA (V)", ylabel="output current (µA)",
                title="Compliance, tt 27 °C, VDD 2.0 V (dotted: need I·R + I·T/C; dashed: −5 %)")
    curves = defaultdict(list)
    for r in _by(results, st.COMPLIANCE_BENCH):
        curves[(r.corner, r.point.temp, r.point.vdd)].append((r.point.code, r.values["v_comp"]))
    for (corner, temp, vdd), pts in sorted(curves.items()):
        pts.sort()
        c, vc = zip(*pts)
        typ = corner == st.TYPICAL.name and temp == 27
        axes[1].plot(c, vc, color="tab:green" if vdd < 3 else "tab:purple", lw=2 if typ else 0.5,
                     alpha=1 if typ else 0.3, label=f"v_comp tt 27 °C {vdd:g} V" if typ else None)
    codes = np.arange(1, 16)
    axes[1].plot(codes, [st.needed_voltage(c) for c in codes], "r--", label="needed (limit of the design check)")
    axes[1].set(xlabel="code", ylabel="V", title="Compliance v_comp (±5 % kept) vs need (thin: corners)")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return _save(fig, "stimulator_compliance.png")


def plot_mc(mc, spec):
    pids = list(dict.fromkeys(r.point.id for r in mc))
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for pid in pids:
        p = next(r.point for r in mc if r.point.id == pid)
        lab = f"code {p.code}, {p.vdd:g} V"
        axes[0].hist([r.values["code_error"] for r in mc if r.point.id == pid and r.ok], bins=30, alpha=0.5, label=lab)
        axes[1].hist([r.values["imbalance"] for r in mc if r.point.id == pid and r.ok], bins=30, alpha=0.5, label=lab)
    for ax, row in zip(axes, (spec.row("accuracy"), spec.row("charge_imbalance"))):
        for v in row.limit.values():
            ax.axvline(v, color="red", ls="--", lw=1.5, label=f"limit {v:g} {row.unit}")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    n = len({r.seed for r in mc})
    axes[0].set(xlabel="code error (%)", ylabel="runs", title=f"Monte Carlo accuracy, {n} runs, tt mismatch 27 °C")
    axes[1].set(xlabel="charge imbalance (%)", ylabel="runs", title=f"Monte Carlo charge imbalance, {n} runs")
    return _save(fig, "stimulator_mc.png")


# ------------------------------------------------------------------ the datasheet
def build(n_runs=300, n_jobs=None, run_dir=None, progress=print, corners=None):
    t0 = time.time()
    spec = load_spec(st.SPEC)
    run_dir = Path(run_dir or BUILD / "runs" / ("stimulator-datasheet-" + time.strftime("%Y%m%d-%H%M%S")))
    cell = ROOT / spec.cell
    verdicts, results, _ = st.run(corners or list(st.ALL), None, n_jobs, run_dir / "corners", cell, progress=progress)
    t_corners = time.time() - t0
    y, mc, _ = st.run_mc(n_runs, n_jobs, run_dir / "mc", cell, progress)
    t_mc = time.time() - t0 - t_corners
    repeat = st.mc_repeat(mc, n_jobs, run_dir / "mc_repeat", cell, progress=progress)
    iv = run_iv(run_dir / "iv", cell)
    stats = st.mc_stats(mc)
    ratio = {}        # sigma of the average cathodic current / ideal, per MC point (%)
    for pid in stats:
        p = next(r.point for r in mc if r.point.id == pid)
        xs = [r.values["i_cath_uA"] / (1e6 * st.LSB_A * p.code) for r in mc if r.point.id == pid and r.ok]
        hs, a_e, a_ref = hand_sigma(p.code)
        hs_old, _, _ = hand_sigma(p.code, a_ref=a_e)
        ratio[pid] = dict(code=p.code, vdd=p.vdd, mean=100 * (statistics.fmean(xs) - 1),
                          sigma=100 * statistics.stdev(xs) if len(xs) > 1 else 0.0,
                          err_mean=stats[pid][0], err_sigma=stats[pid][1], distinct=stats[pid][2], n=stats[pid][3],
                          hand=hs, hand_old=hs_old)
    vr = [r.values["vr_mV"] for r in mc if r.ok]
    per_seed = defaultdict(list)
    for r in mc:
        per_seed[r.seed].append(tuple(sorted(r.values.items())))
    distinct_runs = len({tuple(v) for v in per_seed.values()})
    comp = next((v for v in verdicts if v.row_id.startswith("compliance")), None)
    comp_typ = [r for r in results if r.bench == st.COMPLIANCE_BENCH and r.ok and r.corner == st.TYPICAL.name
                and r.point.temp == 27 and r.point.vdd == 2.0 and r.point.code == 15]
    figs = dict(current=plot_current(results, spec), charge=plot_charge(results, spec),
                compliance=plot_compliance(results, iv), mc=plot_mc(mc, spec))
    a_e, a_ref = hand_sigma(1)[1:]
    ctx = dict(
        verdicts=verdicts, spec=spec, bound=st._bound, y=y, yield_text=st.format_mc_yield(y), ratio=ratio,
        n_runs=n_runs, seed0=st.MC_SEED0, repeat=repeat, vr=(min(vr), max(vr), statistics.stdev(vr)) if vr else None,
        figs=figs, a_e=a_e, a_ref=a_ref, vov=VOV_HAND, avt=pdk_mismatch()[0], ab=pdk_mismatch()[1],
        comp=comp, comp_typ=comp_typ[0].values["v_comp"] if comp_typ else None,
        need15=st.needed_voltage(15), n_points=len(results), n_failed=sum(not r.ok for r in results),
        n_corners=len(corners or st.ALL), t_corners=t_corners, t_mc=t_mc, t_total=time.time() - t0,
        distinct_runs=distinct_runs, timing=st.TIMING, hand_sat=HAND_SAT, hand_sw=HAND_SW, mc_points=st.MC_POINTS, run_dir=run_dir,
        passed=all(v.passed for v in verdicts) and not y["failures"] and repeat == 0.0)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    text = env.get_template(TEMPLATE.name).render(**ctx)
    OUT.write_text(text)
    progress(f"wrote {OUT} ({time.time() - t0:.0f} s)")
    return ctx
