"""What is the stimulator's own: the pulse timing of a point, the compliance design check (no spec row), the
residual-voltage note on the charge row, and its datasheet pieces. Runs go through aver_rect.engine."""
import math
import re
import statistics
from collections import defaultdict
from pathlib import Path

from .. import ROOT
from ..check import RowVerdict, where
from ..corners import TYPICAL
from ..ngspice import pdk_path
from ..points import condition_params, make_point
from ..spec import Row

PULSE = "stimulator_pulse"
COMPLIANCE = "stimulator_compliance"
COMPLIANCE_ERR_PCT = 5.0
HAND_SAT, HAND_SW = 0.3, 0.1   # hand analysis 7: ~0.3 V mirror saturation, ~0.1 V switch (headroom budget)
VOV_HAND = 0.2                 # mirror overdrive assumed by the hand estimate (docs/stimulator_notes.md)
IV_CODES = (1, 5, 10, 15)

# transient settings of a pulse point (make convergence holds SETTINGS against REFERENCE at every point of its
# check): maximum step, and the lead from power-up to the cathodic phase (the reference's settling time)
# (make convergence: a coarser step or a shorter lead gains little CPU here, gear's own step control and the
# phase edges set the cost, while the imbalance error grows: the settings stay as they were)
BEFORE = dict(step_us=0.5, lead_us=25.0)
SETTINGS = dict(BEFORE)
REFERENCE = dict(step_us=0.1, lead_us=75.0)
# code_error is the signed extreme of six deviations: two of nearly equal size can swap sign, so compare magnitudes;
# tolerances 2 % of the accuracy limit and 5 % of the imbalance limit
TOLERANCE = {"code_error": ("mag", 0.1), "imbalance": ("abs", 0.1)}


def timing(setup):
    """Phase edges of one pulse (s): power-down off, cathodic c0-c1, gap, anodic a0-a1, shorting s0-s1."""
    t = dict(edge=10e-9, pd_off=5e-6, c0=SETTINGS["lead_us"] * 1e-6, settle=5e-6, step=SETTINGS["step_us"] * 1e-6)
    t["c1"] = t["c0"] + setup["phase_s"]
    t["a0"] = t["c1"] + setup["gap_s"]
    t["a1"] = t["a0"] + setup["phase_s"]
    t["s0"] = t["a1"] + 5e-6                   # shorting starts 5 us after the anodic phase
    t["s1"] = t["s0"] + 100e-6
    t["pd_on"] = t["s0"]
    return t


def point_params(spec, bench, params):
    return dict(params, t=timing(spec.setup)) if bench == PULSE else params


def extra_points(spec, corner, temps, sweeps):
    """Compliance (a design check, no spec row) over the accuracy row's supply, codes and temperatures."""
    acc = spec.row("accuracy")
    if not acc.holds_corner(corner.name):
        return {}
    return {COMPLIANCE: condition_params(spec, COMPLIANCE, acc.condition, temps)}


def needed_voltage(spec, code):
    """Electrode voltage at the end of one phase: I*R + I*T/C."""
    i = spec.setup["lsb_A"] * code
    return i * spec.setup["electrode_ohm"] + i * spec.setup["phase_s"] / spec.setup["electrode_F"]


COMPLIANCE_ROW = Row(id="compliance", kind="figure", status="design check", line=0,
                     brief_line="design check, no spec row: each code holds ±5 % up to what the electrode needs",
                     figure="compliance margin (v_comp − needed)", unit="V", measure="v_comp",
                     bench=COMPLIANCE, limit={"min": 0.0})


def extra_verdicts(spec, results, verdicts):
    """The compliance design check; the residual electrode voltage noted on the charge-balance row."""
    for v in verdicts:
        if v.row.bench == PULSE and v.row.measure == "imbalance":
            good = [r for r in results if r.ok and r.bench == PULSE]
            if good:
                res = max(good, key=lambda r: abs(r.values["vres_mV"]))
                sh = max(good, key=lambda r: abs(r.values["vshort_mV"]))
                t = timing(spec.setup)
                v.notes.insert(0, f"residual electrode voltage after the anodic phase: worst {res.values['vres_mV']:+.3g} mV "
                                  f"@{where(spec, res.point)} {res.corner}; after {(t['s1'] - t['s0']) * 1e6:g} us "
                                  f"shorting: worst {sh.values['vshort_mV']:+.3g} mV @{where(spec, sh.point)} {sh.corner}")
    mine = [r for r in results if r.bench == COMPLIANCE]
    if not mine:
        return []
    v = RowVerdict(row=COMPLIANCE_ROW, n_points=len(mine), failures=[r for r in mine if not r.ok],
                   corners=len({r.corner for r in mine}))
    good = [r for r in mine if r.ok]

    def margin(r):
        vc = r.values["v_comp"] if r.values["err0"] < COMPLIANCE_ERR_PCT else 0.0
        return vc - needed_voltage(spec, r.point.code)
    if good:
        worst = min(good, key=margin)
        v.value = margin(worst)
        v.where = f"@{where(spec, worst.point, temp=False)} {worst.corner} {worst.point.temp:g} °C"
        v.notes.append(f"at that point v_comp {worst.values['v_comp']:.3f} V, needed "
                       f"{needed_voltage(spec, worst.point.code):.3f} V (I·R + I·T/C, T = "
                       f"{spec.setup['phase_s'] * 1e6:g} us)")
    v.passed = bool(good) and not v.failures and v.value >= 0
    return [v]


# ---------------------------------------------------------------- hand predictions
def pdk_mismatch():
    """(A_vt in V*um, A_beta as a fraction*um) of sg13_hv_nmos from the PDK's mismatch library."""
    text = pdk_path("libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib").read_text()
    get = lambda k: float(re.search(rf"{k}\s*=\s*([0-9.eE+-]+)", text).group(1))   # noqa: E731
    return get("sg13g2_hv_nmos_delvto_mm"), get("sg13g2_hv_nmos_factuo_mm")


def _mirror_area(cell_file, inst="XM"):
    """Gate area (um^2) of the mirror device of a cell file: w*l*m of the instance."""
    line = next(ln for ln in Path(cell_file).read_text().splitlines() if ln.startswith(inst + " "))
    w = float(re.search(r"w=([0-9.]+)u", line).group(1))
    l = float(re.search(r"l=([0-9.]+)u", line).group(1))    # noqa: E741
    m = re.search(r"m=([0-9.]+)(\s|$)", line)
    return w * l * (float(m.group(1)) if m else 1.0)


def hand_sigma(spec, code, a_ref=None):
    """Hand estimate of sigma(I)/I (%) for a code: Pelgrom per device (sigma^2 = ((2 A_vt/Vov)^2 + A_b^2)/WL),
    output branch 5*code E against the reference device, uncorrelated. a_ref None -> the reference as built."""
    avt, ab = pdk_mismatch()
    a_e = _mirror_area(ROOT / "cells" / "stim_unit.spice")
    a_ref = a_ref or _mirror_area(ROOT / "cells" / "stim_ref.spice")
    k2 = (2 * avt / VOV_HAND) ** 2 + ab ** 2
    units = round(spec.setup["lsb_A"] / spec.setup["iref_A"]) * code
    return 100 * math.sqrt(k2 / (units * a_e) + k2 / a_ref), a_e, a_ref


# ---------------------------------------------------------------- datasheet pieces
SUPPLY_COLOURS = {2.0: "tab:green", 3.3: "tab:purple"}


def _curves(np, results, bench, keys):
    """Per corner x temperature x supply, sorted by code: (vdd, typical?, line style, code, *figures)."""
    curves = defaultdict(list)
    for r in results:
        if r.ok and r.bench == bench:
            curves[(r.corner, r.point.temp, r.point.supply_V)].append((r.point.code,) + tuple(r.values[k] for k in keys))
    for (corner, temp, vdd), pts in sorted(curves.items()):
        typ = corner == TYPICAL.name and temp == 27
        yield (vdd, typ, dict(lw=2 if typ else 0.5, alpha=1 if typ else 0.3)) + tuple(map(np.array, zip(*sorted(pts))))


def plot_current(ds, spec, results):
    np, plt = ds.np, ds.plt
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for vdd, typ, kw, c, ic, ia, err in _curves(np, results, PULSE, ("i_cath_uA", "i_anod_uA", "code_error")):
        ls = "-" if vdd < 3 else "--"
        axes[0].plot(c, -ic, color="tab:blue", ls=ls, label=f"cathodic tt 27 °C {vdd:g} V" if typ else None, **kw)
        axes[0].plot(c, ia, color="tab:orange", ls=ls, label=f"anodic tt 27 °C {vdd:g} V" if typ else None, **kw)
        axes[1].plot(c, err, color=SUPPLY_COLOURS.get(vdd, "k"), label=f"VDD {vdd:g} V" + (" (tt 27 °C thick)" if typ else "")
                     if typ else None, **kw)
    codes = np.arange(0, 16)
    lsb = 1e6 * spec.setup["lsb_A"]
    axes[0].plot(codes, lsb * codes, "k:", lw=1, label="ideal ±5 µA × code")
    axes[0].plot(codes, -lsb * codes, "k:", lw=1)
    axes[0].set(xlabel="code", ylabel="electrode current (µA, average over the phase)",
                title="Output current vs code (thin: every corner × temp)")
    ds.limit_lines(axes[1], spec.row("accuracy"))
    axes[1].set(xlabel="code", ylabel="code error (%)", title="Accuracy (extreme of 6 deviations) vs code")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return ds.save(fig, "stimulator_current_vs_code.png")


def plot_charge(ds, spec, results):
    np, plt = ds.np, ds.plt
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for vdd, typ, kw, c, qc, qa, imb in _curves(np, results, PULSE, ("qc_nC", "qa_nC", "imbalance")):
        col = SUPPLY_COLOURS.get(vdd, "k")
        axes[0].plot(c, qc, color=col, label=f"cathodic, VDD {vdd:g} V" if typ else None, **kw)
        axes[0].plot(c, qa, color=col, ls="--", label=f"anodic, VDD {vdd:g} V" if typ else None, **kw)
        axes[1].plot(c, imb, color=col, label=f"VDD {vdd:g} V" if typ else None, **kw)
    codes = np.arange(0, 16)
    axes[0].plot(codes, 1e9 * spec.setup["lsb_A"] * codes * spec.setup["phase_s"], "k:", lw=1,
                 label=f"ideal 5 µA × code × {spec.setup['phase_s'] * 1e6:g} µs")
    axes[0].set(xlabel="code", ylabel="charge per phase (nC)", title="Charge per phase (thick: tt 27 °C)")
    ds.limit_lines(axes[1], spec.row("charge_imbalance"))
    axes[1].set(xlabel="code", ylabel="|Qc + Qa| / |Qc| (%)", title="Charge imbalance vs code")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return ds.save(fig, "stimulator_charge.png")


def compliance_iv(ds, block, run_dir, codes=IV_CODES, vdd=2.0):
    """Typical-corner I(V) of the compliance bench (27 C, VDD 2.0 V) for the plot: {code: (v, i_uA)}."""
    np = ds.np
    pts = [make_point(block, COMPLIANCE, dict(supply_V=vdd, code=c, temp=27.0, dump=True)) for c in codes]
    res = ds.engine.run_deck_points(block, COMPLIANCE, TYPICAL, pts, run_dir, block.cell, "stimulator_compliance_iv")
    out = {}
    for r in res:
        if r.ok:                        # a point that ran wrote its I(V): a missing file raises, never an empty plot
            d = np.loadtxt(ds.engine.wave_file(run_dir, r, "iv"))
            out[r.point.code] = (d[:, 0], d[:, 1])
    return out


def plot_compliance(ds, spec, results, iv):
    np, plt = ds.np, ds.plt
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    lsb = 1e6 * spec.setup["lsb_A"]
    for code, (v, i) in sorted(iv.items()):
        line, = axes[0].plot(v, i, label=f"code {code}")
        axes[0].axvline(needed_voltage(spec, code), color=line.get_color(), ls=":", lw=1)
        axes[0].axhline(0.95 * lsb * code, color=line.get_color(), ls="--", lw=0.6)
    axes[0].set(xlabel="electrode voltage ELB − ELA (V)", ylabel="output current (µA)",
                title="Compliance, tt 27 °C, VDD 2.0 V (dotted: need; dashed: −5 %)")
    for vdd, typ, kw, c, vc in _curves(np, results, COMPLIANCE, ("v_comp",)):
        axes[1].plot(c, vc, color=SUPPLY_COLOURS.get(vdd, "k"), label=f"v_comp, VDD {vdd:g} V" if typ else None, **kw)
    codes = np.arange(1, 16)
    axes[1].plot(codes, [needed_voltage(spec, c) for c in codes], "r--", label="needed (limit of the design check)")
    axes[1].set(xlabel="code", ylabel="V", title="Compliance v_comp (±5 % kept) vs need (thick: tt 27 °C)")
    for ax in axes:
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
    return ds.save(fig, "stimulator_compliance.png")


def datasheet(ds, run, mc, extra_dir):
    """The stimulator's own plots and tables for datasheet/stimulator.md.j2 (ds: aver_rect.datasheet)."""
    block, spec, results = run.block, run.block.spec, run.results
    y, mc_res = mc
    iv = compliance_iv(ds, block, extra_dir)
    ratio = {}        # sigma of the average cathodic current / ideal, per MC point (%)
    for pid in dict.fromkeys(r.point.id for r in mc_res):
        rs = [r for r in mc_res if r.point.id == pid and r.ok]
        if not rs:
            continue
        p = rs[0].point
        xs = [r.values["i_cath_uA"] / (1e6 * spec.setup["lsb_A"] * p.code) for r in rs]
        errs = [r.values["code_error"] for r in rs]
        hs, a_e, a_ref = hand_sigma(spec, p.code)
        ratio[pid] = dict(code=p.code, vdd=p.supply_V, mean=100 * (statistics.fmean(xs) - 1),
                          sigma=100 * statistics.stdev(xs) if len(xs) > 1 else 0.0,
                          err_mean=statistics.fmean(errs), err_sigma=statistics.stdev(errs) if len(errs) > 1 else 0.0,
                          distinct=len(set(errs)), n=len(errs), hand=hs, hand_old=hand_sigma(spec, p.code, a_e)[0])
    vr = [r.values["vr_mV"] for r in mc_res if r.ok]
    comp = next((v for v in run.extra if v.row.id == "compliance"), None)
    comp_typ = [r for r in results if r.bench == COMPLIANCE and r.ok and r.corner == TYPICAL.name
                and r.point.temp == 27 and r.point.supply_V == 2.0 and r.point.code == 15]
    avt, ab = pdk_mismatch()
    a_e, a_ref = hand_sigma(spec, 1)[1:]
    return dict(
        figs=dict(current=plot_current(ds, spec, results), charge=plot_charge(ds, spec, results),
                  compliance=plot_compliance(ds, spec, results, iv)),
        ratio=ratio, vr=(min(vr), max(vr), statistics.stdev(vr)) if len(vr) > 1 else None,
        a_e=a_e, a_ref=a_ref, vov=VOV_HAND, avt=avt, ab=ab, comp=comp,
        comp_typ=comp_typ[0].values["v_comp"] if comp_typ else None, need15=needed_voltage(spec, 15),
        timing=timing(spec.setup), hand_sat=HAND_SAT, hand_sw=HAND_SW)
