"""Operating points of a bench: parameters from a row's condition, the setup's defaults and the block's own
derived ones (timing), with an id unique in a deck. Shared by the engine and the blocks' own modules."""
import itertools
import math

from .spec import SpecError, param_of


class Point:
    """One operating point of one bench: its parameters (temperature included) and an id unique in a deck."""
    __slots__ = ("bench", "id", "params", "base")

    def __init__(self, bench, pid, params, base=None):
        self.bench, self.id, self.params = bench, pid, dict(params)
        self.base = dict(base or params)         # the parameters before the block derived its own (timing)

    def __getattr__(self, key):
        try:
            return self.params[key]
        except KeyError:
            raise AttributeError(key) from None

    def __repr__(self):
        return f"Point({self.bench}, {self.id})"

    def __eq__(self, other):
        return isinstance(other, Point) and (self.bench, self.id) == (other.bench, other.id)

    def __hash__(self):
        return hash((self.bench, self.id))


def _tag(key):
    return key.split("_")[0][:4]


def point_id(params, skip=()):
    text = "_".join(f"{_tag(k)}{v:g}" for k, v in params.items()
                    if k not in skip and isinstance(v, (int, float)) and not isinstance(v, bool))
    return text.replace("-", "m").replace(".", "p").replace("+", "")


def make_point(block, bench, params):
    """A point of `bench` from the given parameters, the setup's defaults and the block's derived ones."""
    spec = block.spec
    b = spec.benches[bench]
    full = {}
    for prm in b.params:
        if prm in params:
            full[prm] = params[prm]
        elif prm in spec.setup and not isinstance(spec.setup[prm], list):
            full[prm] = spec.setup[prm]
        else:
            raise SpecError(f"{spec.path}: bench '{bench}' needs parameter '{prm}': give it in the row's "
                            f"condition or as a number in setup")
    full.update({k: v for k, v in params.items() if k not in full})
    full.setdefault("temp", 27.0)
    # defaults of the setup do not name the point: a sweep point at the setup's value is the spec point itself
    skip = {k for k, v in full.items() if k in spec.setup and spec.setup[k] == v}
    pid = point_id({k: full[k] for k in sorted(full, key=lambda k: (k == "temp", k))}, skip)
    base = dict(full)
    derive = block.hook("point_params")
    if derive:
        full = derive(spec, bench, full)
    return Point(bench, pid, full, base)


def _product(cond_lists):
    keys = list(cond_lists)
    for combo in itertools.product(*(cond_lists[k] for k in keys)):
        yield dict(zip(keys, combo))


def condition_params(spec, bench, condition, temps=None):
    """Every parameter set inside a condition: its lists × the setup's list defaults × its temperatures."""
    lists = {}
    for key, vals in condition.items():
        if key != "corners":
            lists[param_of(key)] = vals
    for prm in spec.benches[bench].params:
        if prm not in lists and isinstance(spec.setup.get(prm), list):
            lists[prm] = spec.setup[prm]
    lists.setdefault("temp", [27.0])
    if temps is not None:
        lists["temp"] = [t for t in lists["temp"] if t in temps]
    return list(_product(lists))


def timing(freq, load, load_cap, settle_us, settle_tau, cycles, steps_per_period):
    """Transient timing of a driven point (rectifying benches): max step, settle window (at least settle_us and settle_tau load time constants, whole cycles) and the
    measurement window [t0, t1] of `cycles` cycles; [tp, t0] is the window before it (drift check)."""
    steps = steps_per_period
    period = 1.0 / freq
    settle = max(settle_us * 1e-6, settle_tau * load * load_cap)
    t0 = math.ceil(settle / period) * period
    t1 = t0 + cycles * period
    return dict(tstep=period / steps, t0=t0, t1=t1, tp=t0 - cycles * period, tstop=t1)


def driven_point(spec, params, settings, wave_amps):
    """A driven (rectifying) bench point with its transient timing from `settings`; a retry (a point that
    failed, e.g. not settled) gets 3x the settle; `waves` marks the nominal 27 C points at `wave_amps` whose
    waveform the datasheet plots."""
    out = dict(params)
    settings = dict(settings)
    if params.get("retry"):
        settings.update(settle_us=3 * settings["settle_us"], settle_tau=3 * settings["settle_tau"])
        out["retry_note"] = "a 3× longer settle"
    out.update(timing(params["frequency_Hz"], params["load_ohm"], spec.setup["load_cap_F"], **settings))
    out["waves"] = (params["amplitude_V"] in wave_amps and params["temp"] == 27 and
                    params["frequency_Hz"] == spec.setup["frequency_Hz"] and params["load_ohm"] == spec.setup["load_ohm"])
    return out
