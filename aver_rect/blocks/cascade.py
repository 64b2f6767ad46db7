"""What is the cascade's own: transient timing of a point, the limiter's DC trip and the system bench,
and its datasheet pieces. Runs go through aver_rect.engine."""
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
