"""What is the cascade's own: transient timing of a point, the limiter's DC trip and the system bench,
and its datasheet pieces. Runs go through aver_rect.engine."""
from .. import ROOT
from ..points import timing

BENCH = "cascade_pce"
# transient settings of a cascade point (make convergence holds SETTINGS against REFERENCE)
BEFORE = dict(settle_us=20.0, settle_tau=0, cycles=40, steps_per_period=200)     # the design study's
SETTINGS = dict(settle_us=16.0, settle_tau=8, cycles=10, steps_per_period=100)
REFERENCE = dict(settle_us=48.0, settle_tau=24, cycles=40, steps_per_period=500)
TOLERANCE = {"pce": ("abs", 0.2), "vout": ("abs", 2e-3), "ripple": ("rel", 5.0), "vpeak": ("abs", 5e-3)}


def point_params(spec, bench, params):
    if bench != BENCH:
        return params
    out = dict(params)
    settings = dict(SETTINGS)
    if params.get("retry"):          # a point that failed (e.g. not settled) is re-simulated with 3x the settle
        settings.update(settle_us=3 * settings["settle_us"], settle_tau=3 * settings["settle_tau"])
        out["retry_note"] = "a 3× longer settle"
    out.update(timing(params["frequency_Hz"], params["load_ohm"], spec.setup["load_cap_F"], **settings))
    # start-up waveforms for the datasheet: typical point at 1.5 and 3.0 V (below and above the limiter's trip)
    out["waves"] = (params["amplitude_V"] in (1.5, 3.0) and params["temp"] == 27 and
                    params["frequency_Hz"] == spec.setup["frequency_Hz"] and params["load_ohm"] == spec.setup["load_ohm"])
    return out


# ---------------------------------------------------------------- system bench
IV = dict(levels=[0.0, 0.5, 1.0, 1.5, 1.8, 2.0, 2.1, 2.2, 2.3, 2.35, 2.4, 2.45, 2.5, 2.55, 2.6, 2.65, 2.7, 2.75,
                  2.8, 2.85, 2.9, 2.95, 3.0, 3.05, 3.1, 3.2, 3.3, 3.5],
          hold=4e-6, ramp=0.1e-6, cycles=27, steps_per_period=100)
# pulse k at pulses[k]; inside each pulse the stimulator bench's offsets: PD and SHORT low at +5 us, cathodic
# +25..+75 us, gap 10 us, anodic +85..+135 us, shorting from +140 us; 100 pulses per second
SYSTEM = dict(code=15, lsb_A=5e-6, iref_A=1e-6, reservoir_F=100e-9, period=10e-3, phase=50e-6,
              pulses=[5e-3, 15e-3, 25e-3], stop=25.3e-3, step=0.5e-6, edge=10e-9, settle=5e-6, v_ready=2.0,
              pd_off=5e-6, c0=25e-6, c1=75e-6, a0=85e-6, a1=135e-6, s0=140e-6)


def bench_context(spec):
    return dict(iv=IV, sys=SYSTEM, lim=LIMITER, stim_path=str(ROOT / "cells" / "stimulator.spice"))

LIMITER = dict(v0=1.8, v1=3.6, dv=0.005, i_trip=1e-3)
