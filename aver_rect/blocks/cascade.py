"""What is the cascade's own: transient timing of a point, the limiter's DC trip and the system bench,
and its datasheet pieces. Runs go through aver_rect.engine."""
from .. import ROOT
from ..points import driven_point

BENCH = "cascade_pce"
# transient settings of a cascade point (make convergence holds SETTINGS against REFERENCE)
BEFORE = dict(settle_us=20.0, settle_tau=0, cycles=40, steps_per_period=200)     # the design study's
SETTINGS = dict(settle_us=16.0, settle_tau=8, cycles=10, steps_per_period=100)
REFERENCE = dict(settle_us=48.0, settle_tau=24, cycles=40, steps_per_period=500)
SETTINGS_BENCHES = (BENCH,)      # the system and I-V benches have their own fixed timing (IV, SYSTEM)
TOLERANCE = {"pce": ("abs", 0.2), "vout": ("abs", 2e-3), "ripple": ("rel", 5.0), "vpeak": ("abs", 5e-3)}


def point_params(spec, bench, params):
    if bench != BENCH:
        return params
    # start-up waveforms for the datasheet: typical point at 1.5 and 3.0 V (below and above the limiter's trip)
    return driven_point(spec, params, SETTINGS, (1.5, 3.0))


# ---------------------------------------------------------------- system bench
# levels: dense where the rail sits (2.0-3.3 V), coarse below (start-up only passes through); each held 3 us,
# the current averaged over the last 27 RF cycles (2 us) of the level
IV = dict(levels=[0.0, 0.5, 1.0, 1.5, 1.8, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 3.0, 3.1, 3.2, 3.3, 3.5],
          hold=3e-6, ramp=0.1e-6, cycles=27, steps_per_period=100)
# pulse k at pulses[k]; inside each pulse the stimulator bench's offsets: PD and SHORT low at +5 us, cathodic
# +25..+75 us, gap 10 us, anodic +85..+135 us, shorting from +140 us; 100 pulses per second
SYSTEM = dict(code=15, lsb_A=5e-6, iref_A=1e-6, reservoir_F=100e-9, period=10e-3, phase=50e-6,
              pulses=[5e-3, 15e-3, 25e-3], stop=25.3e-3, step=0.5e-6, edge=10e-9, settle=5e-6, v_ready=2.0,
              pd_off=5e-6, c0=25e-6, c1=75e-6, a0=85e-6, a1=135e-6, s0=140e-6)


def bench_context(spec):
    return dict(iv=IV, sys=SYSTEM, lim=LIMITER, stim_path=str(ROOT / "cells" / "stimulator.spice"))

LIMITER = dict(v0=1.8, v1=3.6, dv=0.005, i_trip=1e-3)


# ---------------------------------------------------------------- datasheet pieces
VARIANT = ROOT / "cells" / "cascade_sub.spice"     # stage-2 NMOS on the substrate: the variant not chosen
LIMITER_MC_TEMPS = (-40, 27, 125)


def limiter_runs(ds, block, n_runs, extra_dir):
    """The limiter alone: DC over every corner × temperature, and its trip over n_runs Monte Carlo runs."""
    eng = ds.engine
    pts = [eng.make_point(block, "cascade_limiter", dict(temp=float(t))) for t in LIMITER_MC_TEMPS]
    tasks = [(f"limiter {c.name}", eng.run_deck_points,
              (block, "cascade_limiter", c, pts, extra_dir, block.cell, f"cascade_limiter_{c.tag}"))
             for c in ds.block_corners(["mos", "res"])]      # the limiter holds no cap that changes its DC
    step = max(1, n_runs // 6)
    tasks += [(f"limiter MC {k}-{min(k + step, n_runs) - 1}", eng.run_deck_points,
               (block, "cascade_limiter", ds.TYPICAL, pts, extra_dir, block.cell, f"cascade_limiter_mc{k}",
                tuple(range(k, min(k + step, n_runs)))))
              for k in range(0, n_runs, step)]
    res = eng.run_parallel(tasks)
    return [r for r in res if r.seed is None], [r for r in res if r.seed is not None]


def plot_limiter_mc(ds, mc, corner_res):
    plt = ds.plt
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for t in LIMITER_MC_TEMPS:
        vals = [r.values["trip"] for r in mc if r.ok and r.point.temp == t]
        if vals:
            ax.hist(vals, bins=25, alpha=0.55, color=ds.TEMP_COLOURS[t], label=f"{t:g} °C, {len(vals)} runs")
    span = [r.values["trip"] for r in corner_res if r.ok]
    if span:
        for v, lab in ((min(span), "lowest corner"), (max(span), "highest corner")):
            ax.axvline(v, color="k", ls=":", lw=1, label=f"{lab} {v:.3f} V")
    ax.axvline(3.3, color="red", ls="--", label="3.3 V rating")
    ax.set(xlabel="limiter trip, V at 1 mA (V)", ylabel="runs", title="Limiter trip: mismatch (tt) and corners")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    return ds.save(fig, "cascade_limiter_trip.png")


def plot_system(ds, run_dir, results):
    """The rail from the coil turning on, at the system bench's points (typical corner and the rail extremes)."""
    plt = ds.plt
    import numpy as np
    fig, axes = plt.subplots(1, 2, figsize=(11, 3.6))
    ok = [r for r in results if r.ok]
    if not ok:
        plt.close(fig)
        return None
    pick = [min(ok, key=lambda r: r.values["rail_min"]), max(ok, key=lambda r: r.values["rail_max"])]
    pick += [r for r in ok if r.corner == ds.TYPICAL.name]
    pick = list({(r.corner, r.point.id): r for r in pick}.values())
    for r in sorted(pick, key=lambda r: (r.point.amplitude_V, r.corner, r.point.temp)):
        d = np.loadtxt(ds.engine.wave_file(run_dir, r, "system"))
        lab = f"{r.corner} {r.point.temp:g} °C, A = {r.point.amplitude_V:g} V"
        axes[0].plot(d[:, 0] * 1e3, d[:, 1], lw=0.8, label=lab)
        t2 = SYSTEM["pulses"][1]
        w = (d[:, 0] > t2 - 20e-6) & (d[:, 0] < t2 + 300e-6)
        axes[1].plot((d[w, 0] - t2) * 1e6, d[w, 1], lw=0.8, label=lab)
    for ax in axes:
        for v in (2.0, 3.3):
            ax.axhline(v, color="red", ls="--", lw=1)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6)
    axes[0].set(xlabel="time from coil on (ms)", ylabel="rail (V)", title="Whole chain from the coil turning on")
    axes[1].set(xlabel="time from pulse 2 (µs)", ylabel="rail (V)", title="Rail during pulse 2 (code 15)")
    return ds.save(fig, "cascade_system.png")


def datasheet(ds, run, mc, extra_dir):
    """The cascade's own plots and tables for datasheet/cascade.md.j2 (ds: aver_rect.datasheet)."""
    block, spec = run.block, run.block.spec
    pce = [r for r in run.results if r.bench == BENCH]
    system = [r for r in run.results if r.bench == "cascade_system"]
    n_mc = len({r.seed for r in mc[1]}) if mc else 30
    lim_corners, lim_mc = limiter_runs(ds, block, n_mc, extra_dir / "limiter")
    # the variant not chosen: stage-2 NMOS on the substrate, at the MOS x CAP corners of the run (res typ)
    seen = dict.fromkeys(ds.Corner(*r.corner.split("/")[:2]) for r in pce)
    sub_plan = [(c, None) for c in seen]
    sub = ds.engine.run(block, sub_plan, cell=VARIANT, benches={BENCH}, run_dir=extra_dir / "substrate")
    iso_same = [r for r in pce if r.corner.endswith("/typ")]
    iso_v = {v.row.id: v for v in ds.evaluate(spec, iso_same) if v.counts}
    ctx = dict(
        amp_png=ds.plot_vs_param(spec, pce, "amplitude_V", "input amplitude A (V, differential peak)",
                                 ("pce", "vout", "vpeak", "ripple"), "cascade_vs_amplitude.png"),
        startup_pngs=[ds.plot_startup(run.run_dir, r, f"cascade_startup_{r.point.amplitude_V:g}V".replace(".", "p") + ".png",
                                      f"Start-up from 0 V, tt/typ/typ 27 °C, A = {r.point.amplitude_V:g} V")
                      for r in sorted(pce, key=lambda r: r.point.amplitude_V)
                      if r.ok and r.corner == ds.TYPICAL.name and r.point.waves],
        reported=[dict(amp=a, lo=min(v), hi=max(v), n=len(v)) for a in (2.0, 2.5, 3.0)
                  for v in [[r.values["pce"] for r in pce if r.ok and r.point.amplitude_V == a]] if v],
        devices=ds.stress_table(pce),
        lim=sorted(lim_corners, key=lambda r: (r.corner, r.point.temp)),
        lim_mc=[dict(temp=t, n=len(v), mean=float(ds.np.mean(v)), sd=float(ds.np.std(v, ddof=1)), lo=min(v), hi=max(v))
                for t in LIMITER_MC_TEMPS for v in [[r.values["trip"] for r in lim_mc if r.ok and r.point.temp == t]]
                if len(v) > 1],
        lim_failed=[r for r in lim_corners + lim_mc if not r.ok],
        lim_png=plot_limiter_mc(ds, lim_mc, lim_corners),
        variant=[dict(row=v.row, iso=iso_v.get(v.row.id), sub=v) for v in sub.verdicts if v.row.bench == BENCH],
        variant_points=len(sub.results),
        system=sorted(system, key=lambda r: (r.point.amplitude_V, r.corner, r.point.temp)),
        system_png=plot_system(ds, run.run_dir, system),
    )
    return ctx
