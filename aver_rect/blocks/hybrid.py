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
