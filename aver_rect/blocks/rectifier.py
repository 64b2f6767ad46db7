"""What is the rectifier's own: transient timing of a point, the characterisation sweeps, the switch device
I-V and its datasheet pieces (plots, hand analysis beside the bench). Runs go through aver_rect.engine."""
import sys
from pathlib import Path

from .. import ROOT
from ..cells import rectifier_sizes
from ..corners import TEMPS_C, TYPICAL, Corner
from ..points import driven_point

BENCH = "rectifier_pce"
SWEEP_AMPS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)
SWEEP_LOADS = (5e3, 10e3, 20e3, 50e3, 100e3, 200e3)
SWEEP_FREQS = tuple(13.56e6 * k for k in (0.5, 0.75, 1.0, 1.25, 1.5))
# short sweeps (tests)
SHORT_SWEEPS = dict(amps=(1.0, 2.0, 3.0), loads=(5e3, 200e3), freqs=(6.78e6, 20.34e6))

# transient settings of a PCE point; make convergence holds SETTINGS against REFERENCE at every point of its
# check (tolerances below) and measures the CPU per point of BEFORE, SETTINGS and REFERENCE
BEFORE = dict(settle_us=10.0, settle_tau=6, cycles=40, steps_per_period=200)
# chosen by make convergence (README): 5 us / 4 tau settle, 10 cycles, period/60 (drift check still judges settling)
SETTINGS = dict(settle_us=5.0, settle_tau=4, cycles=10, steps_per_period=60)
REFERENCE = dict(settle_us=30.0, settle_tau=18, cycles=40, steps_per_period=1000)
TOLERANCE = {"pce": ("abs", 0.2), "vout": ("abs", 2e-3), "ripple": ("rel", 5.0)}

# switch device I-V (reverse leakage against on-resistance)
IV = dict(gate_biases=(-0.5, -0.25, 0.0, 0.75, 1.5), vds_min=-0.5, vds_max=3.0, vds_step=0.02, v_on=0.1, v_rev=3.0)


def point_params(spec, bench, params):
    if bench != BENCH:
        return params
    # the start-up waveform at the brief's nominal point, for the datasheet
    return driven_point(spec, params, SETTINGS, (1.5,))


def extra_points(spec, corner, temps, sweeps, amps=SWEEP_AMPS, loads=SWEEP_LOADS, freqs=SWEEP_FREQS):
    """The characterisation sweeps: amplitude at every corner and temperature; load and frequency at the
    typical corner and 27 C (or the first temperature asked for)."""
    if not sweeps:
        return {}
    if isinstance(sweeps, dict):
        amps, loads, freqs = sweeps.get("amps", amps), sweeps.get("loads", loads), sweeps.get("freqs", freqs)
    pts = [dict(amplitude_V=a, temp=float(t)) for t in (temps or TEMPS_C) for a in amps]
    if corner == TYPICAL:
        t0 = 27.0 if temps is None or 27 in temps else float(temps[0])
        pts += [dict(amplitude_V=1.5, temp=t0, load_ohm=r) for r in loads]
        pts += [dict(amplitude_V=1.5, temp=t0, frequency_Hz=f) for f in freqs]
    return {BENCH: pts}


def bench_context(spec):
    return dict(s=rectifier_sizes(ROOT / spec.cell), iv=IV)


def device_iv(engine, block, corners=(TYPICAL,), temps=TEMPS_C, n_jobs=None, run_dir=None, progress=print):
    """Forward R_on and reverse current of the switch devices: one deck per MOS corner (caps play no part).
    engine: aver_rect.engine (passed in, so that this module imports nothing that imports it back)."""
    mos = [Corner(m) for m in dict.fromkeys((c if isinstance(c, str) else c.name).split("/")[0] for c in corners)]
    pts = [engine.make_point(block, "rectifier_device_iv", dict(temp=float(t))) for t in temps]
    run_dir = engine.new_run_dir(run_dir, block.name, "device_iv")
    tasks = [(f"device I-V {c.mos}", engine.run_deck_points,
              (block, "rectifier_device_iv", c, pts, run_dir, block.cell, f"rectifier_device_iv_{c.tag}"))
             for c in mos]
    return engine.run_parallel(tasks, n_jobs, progress), run_dir


# ---------------------------------------------------------------- datasheet pieces
def is_nominal(spec, r):
    return r.point.frequency_Hz == spec.setup["frequency_Hz"] and r.point.load_ohm == spec.setup["load_ohm"]


def hand_vs_bench(spec, results):
    """Hand-analysis model against the bench at tt 27 C (the model's purpose is the trend)."""
    sys.path.insert(0, str(ROOT / "analysis"))
    import hand_analysis as h
    fig = h.device_figures("tt", 27)
    sizes = h.rectifier_sizes()
    rows = []
    seen = set()
    for r in sorted(results, key=lambda r: r.point.amplitude_V):
        a = r.point.amplitude_V
        if r.ok and r.bench == BENCH and r.corner == TYPICAL.name and r.point.temp == 27 and is_nominal(spec, r) \
                and a in (1.0, 1.5, 2.0, 2.5, 3.0) and a not in seen:
            seen.add(a)
            m = h.solve_point(a, fig, sizes)
            rows.append(dict(amp=a, bench=r.values, model=m))
    return rows


def datasheet(ds, run, mc, extra_dir):
    """The rectifier's own plots and tables for datasheet/rectifier.md.j2 (ds: aver_rect.datasheet)."""
    spec = run.block.spec
    res = [r for r in run.results if r.bench == BENCH]
    iv, _ = device_iv(ds.engine, run.block, sorted({r.corner for r in res}), run_dir=extra_dir / "device_iv")
    ctx = dict(
        amp_png=ds.plot_vs_param(spec, res, "amplitude_V", "input amplitude A (V, differential peak)",
                                 ("pce", "vout", "ripple", "stress"), "rectifier_vs_amplitude.png",
                                 keep=lambda r: is_nominal(spec, r)),
        load=ds.sweep_table(res, lambda r: r.corner == TYPICAL.name and r.point.amplitude_V == 1.5
                            and r.point.frequency_Hz == spec.setup["frequency_Hz"], "load_ohm", 1e-3),
        freq=ds.sweep_table(res, lambda r: r.corner == TYPICAL.name and r.point.amplitude_V == 1.5
                            and r.point.load_ohm == spec.setup["load_ohm"], "frequency_Hz", 1e-6),
        hand=hand_vs_bench(spec, res),
        iv=iv_rows(iv),
    )
    ctx["load_png"] = ds.plot_sweep(ctx["load"], "load R_L (kΩ)", True, "rectifier_vs_load.png",
                                    "tt/typ/typ 27 °C, A = 1.5 V")
    ctx["freq_png"] = ds.plot_sweep(ctx["freq"], "frequency (MHz)", False, "rectifier_vs_freq.png",
                                    "tt/typ/typ 27 °C, A = 1.5 V")
    wave = next((r for r in res if r.ok and r.corner == TYPICAL.name and r.point.waves), None)
    ctx["startup_png"] = ds.plot_startup(run.run_dir, wave, "rectifier_startup.png",
                                         "Start-up from a discharged output, tt/typ/typ 27 °C, A = 1.5 V") \
        if wave else None
    ctx["iv_png"] = plot_iv(ds, iv) if iv else None
    return ctx


def iv_rows(iv):
    out = []
    for r in sorted(iv or [], key=lambda r: (r.corner, r.point.temp)):
        out.append(dict(corner=r.corner.split("/")[0], temp=r.point.temp, error=r.error, **r.values))
    return out


def plot_iv(ds, iv):
    plt = ds.plt
    import numpy as np
    typ = next((r for r in iv if r.ok and r.corner == TYPICAL.name and r.point.temp == 27), None)
    if typ is None:
        return None
    fig, axes = plt.subplots(1, 2, figsize=(10, 3.8))
    d = Path(typ.log).parent
    for ax, dev in zip(axes, ("n", "p")):
        for vg in IV["gate_biases"]:
            f = ds.engine.wave_file(d, typ, f"{dev}_vg{vg:g}")
            data = np.loadtxt(f)
            ax.semilogy(data[:, 0] if dev == "n" else -data[:, 0], np.abs(data[:, 1]) + 1e-18,
                        label=f"|Vgs| = {vg:g} V" if vg >= 0 else f"Vgs = {vg:g} V (reverse)")
        ax.set(xlabel="|Vds| (V) (sign: + = drain above source for NMOS)", ylabel="|Id| (A)",
               title=f"{'NMOS' if dev == 'n' else 'PMOS'} switch, cell size, tt 27 °C")
        ax.grid(alpha=0.3, which="both")
        ax.legend(fontsize=7)
    return ds.save(fig, "rectifier_device_iv.png")


