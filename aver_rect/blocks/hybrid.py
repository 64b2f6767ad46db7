"""What is the hybrid rectifier's own: transient timing of a point (step by amplitude), the bench's view of the
cell's core (auxiliary supply on an ammeter), the variant side by side, and its datasheet pieces."""
from .. import ROOT
from ..cells import flat_devices, stress_lets
from ..corners import TEMPS_C
from ..points import driven_point

BENCH = "hybrid_pce"
PLAIN = ROOT / "cells" / "rectifier.spice"
VARIANT = ROOT / "cells" / "hybrid_p.spice"     # the brief's variant: comparators drive the PMOS gates only
AMPS = (1.0, 1.5, 2.0, 2.5, 3.0)

# transient settings: the rectifier's settle and window (start-up from 0 V is measured at every point); the
# step is the plain cell's T/60 where the cell stays passive (1.0, 1.5 V) and T/200 where the comparators switch:
# their edges (< 1 ns) lost the step at T/100 (ngspice "timestep too small" at ff/wcs -40 C, 3.0 V)
SETTINGS = dict(settle_us=5.0, settle_tau=4, cycles=10, steps_per_period=200)
PASSIVE_STEPS = 60
PASSIVE_BELOW_V = 1.75
BEFORE = SETTINGS
REFERENCE = dict(settle_us=15.0, settle_tau=12, cycles=40, steps_per_period=600)
TOLERANCE = {"pce": ("abs", 0.2), "vout": ("abs", 2e-3), "ripple": ("rel", 5.0)}


def point_params(spec, bench, params):
    if bench != BENCH:
        return params
    settings = dict(SETTINGS)
    if params["amplitude_V"] < PASSIVE_BELOW_V:
        settings["steps_per_period"] = PASSIVE_STEPS
    return driven_point(spec, params, settings, (1.0, 3.0))


def core_stress(cell_path, cell_name, nets):
    """Stress lines of every device of the cell's core, as the bench instantiates it (XDUT = <cell>_core)."""
    return stress_lets(flat_devices(cell_path, f"{cell_name}_core", nets))


def bench_context(spec):
    return dict(plain_path=str(PLAIN), core_stress=core_stress, libraries=spec.libraries)


# ---------------------------------------------------------------- datasheet pieces
def by_amplitude(res):
    """Per amplitude over every corner point: worst and best PCE, the plain cell's, aux share and current, mode."""
    out = []
    for a in AMPS:
        pts = [r for r in res if r.ok and r.point.amplitude_V == a and r.point.temp in TEMPS_C]
        if not pts:
            continue

        def span(k):
            v = [r.values[k] for r in pts if r.values.get(k) is not None]
            return (min(v), max(v)) if v else (None, None)
        out.append(dict(amp=a, n=len(pts), pce=span("pce"), plain=span("pce_plain"), dpce=span("dpce"),
                        aux=span("aux"), iaux=span("iaux_uA"), vout=span("vout"), ripple=span("ripple"),
                        active=sum(r.values["mode"] > 0.5 for r in pts)))
    return out


def plot_front(ds, res, name="hybrid_vs_plain.png"):
    """The front end over the whole range: hybrid against the plain cell, PCE and Vout against amplitude
    (typical 27 C thick, the spread over every corner and temperature shaded), the 40 % and 60 % limits."""
    plt = ds.plt
    fig, axes = plt.subplots(1, 2, figsize=(10, 3.8))
    amps = [a for a in AMPS if any(r.ok and r.point.amplitude_V == a for r in res)]
    for key, plain_key, ax, unit in (("pce", "pce_plain", axes[0], "%"), ("vout", "vout_plain", axes[1], "V")):
        for k, label, colour in ((key, "hybrid", "tab:blue"), (plain_key, "plain cell", "tab:orange")):
            lo, hi, typ, xs = [], [], [], []
            for a in amps:
                v = [r.values[k] for r in res if r.ok and r.point.amplitude_V == a and r.values.get(k) is not None]
                t = [r.values[k] for r in res if r.ok and r.point.amplitude_V == a and r.corner == "tt/typ/typ"
                     and r.point.temp == 27 and r.values.get(k) is not None]
                if v and t:
                    xs.append(a), lo.append(min(v)), hi.append(max(v)), typ.append(t[0])
            if xs:
                ax.fill_between(xs, lo, hi, color=colour, alpha=0.2)
                ax.plot(xs, typ, "o-", color=colour, lw=2, label=f"{label}, tt 27 °C (band: every corner)")
        ax.set(xlabel="input amplitude A (V, differential peak)", ylabel=f"{key} ({unit})")
        ax.grid(alpha=0.3)
    axes[0].axhline(40, color="red", ls="--", lw=1.2, label="40 % (pce_corners, whole range)")
    axes[0].hlines(60, 1.95, 3.05, color="darkred", ls="-.", lw=1.2, label="60 % (pce_active, 2.0-3.0 V)")
    axes[0].set_title("PCE: hybrid against the plain cell")
    axes[1].set_title("Vout: hybrid against the plain cell")
    for ax in axes:
        ax.legend(fontsize=7)
    return ds.save(fig, name)


def hand_vs_bench(res):
    """Hand analysis item 3 (analysis/hand_analysis.py, active switch) beside the bench at tt 27 C."""
    import sys
    sys.path.insert(0, str(ROOT / "analysis"))
    import hand_analysis as h
    rows = []
    model = h.active_switch()
    for m in model["points"]:
        b = next((r for r in res if r.ok and r.corner == "tt/typ/typ" and r.point.temp == 27
                  and r.point.amplitude_V == m["amp"]), None)
        rows.append(dict(m, bench=b.values if b else None))
    return dict(model, rows=rows)


def datasheet(ds, run, mc, extra_dir):
    """The hybrid's own plots and tables for datasheet/hybrid.md.j2 (ds: aver_rect.datasheet)."""
    block, spec = run.block, run.block.spec
    res = [r for r in run.results if r.bench == BENCH]
    # the brief's variant (PMOS gates driven, NMOS cross-coupled) at the MOS corners of the run (CAP and RES
    # typical: the variant differs from the chosen cell in how its switches are driven, which the MOS corner
    # moves), every temperature
    seen = dict.fromkeys(ds.Corner(r.corner.split("/")[0]) for r in res)
    var = ds.engine.run(block, [(c, None) for c in seen], cell=VARIANT, benches={BENCH}, run_dir=extra_dir / "variant")
    chosen = {v.row.id: v for v in run.verdicts if v.counts}
    wave = [r for r in sorted(res, key=lambda r: r.point.amplitude_V)
            if r.ok and r.corner == ds.TYPICAL.name and r.point.waves]
    return dict(
        amp_png=ds.plot_vs_param(spec, res, "amplitude_V", "input amplitude A (V, differential peak)",
                                 ("pce", "dpce", "ripple", "aux"), "hybrid_vs_amplitude.png"),
        front_png=plot_front(ds, res),
        amps=by_amplitude(res),
        variant=[dict(row=v.row, chosen=chosen.get(v.row.id), variant=v) for v in var.verdicts if v.counts],
        variant_amps=by_amplitude([r for r in var.results if r.bench == BENCH]),
        variant_points=len(var.results), variant_failed=sum(not r.ok for r in var.results),
        devices=sorted((d for d in ds.stress_table(res) if d["kind"] == "MOS"), key=lambda d: -d["value"])[:12],
        startup_pngs=[ds.plot_startup(run.run_dir, r, f"hybrid_startup_{r.point.amplitude_V:g}V".replace(".", "p") + ".png",
                                      f"Start-up from 0 V, tt/typ/typ 27 °C, A = {r.point.amplitude_V:g} V")
                      for r in wave],
        hand=hand_vs_bench(res),
    )
