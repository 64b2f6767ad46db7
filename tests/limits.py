"""Every gate has a case just past its limit that must fail and one just inside that passes, for each side of
the limit: the values of those cases, one assertion over a gate's verdicts on them, and measured points built
inside a spec row's condition (no simulation) to feed the judge."""
from aver_rect import engine
from aver_rect.check import in_condition
from aver_rect.corners import block_corners
from aver_rect.points import condition_params

REL_STEP = 1e-4         # "just" past / inside: this fraction of the limit (of 1 for a limit of 0), far below any slack


def step_of(limit):
    """The default step of a limit {min, max}: REL_STEP of its largest magnitude (of 1 below that)."""
    return REL_STEP * max([1.0] + [abs(v) for v in limit.values()])


def edge_cases(limit, step=None, at_limit=None):
    """[(label, value, must_pass)]: for each side of `limit` ({min} / {max} / both), the value one `step` past it
    (must fail) and one step inside it (must pass); with at_limit True / False, the limit itself too (an
    inclusive limit passes it, a strict one fails it)."""
    if not limit or set(limit) - {"min", "max"}:
        raise ValueError(f"limit {limit}: a min and/or a max, nothing else")
    step = step_of(limit) if step is None else step
    out = [(f"{v:g} (at {k})", v, at_limit) for k, v in limit.items()] if at_limit is not None else []
    if "min" in limit:
        lo = limit["min"]
        out += [(f"{lo:g} - {step:g} (below min)", lo - step, False), (f"{lo:g} + {step:g} (min)", lo + step, True)]
    if "max" in limit:
        hi = limit["max"]
        out += [(f"{hi:g} + {step:g} (above max)", hi + step, False), (f"{hi:g} - {step:g} (max)", hi - step, True)]
    return out


def hold_gate(what, gate, limit, step=None, at_limit=None):
    """gate(value) -> True when the gate passes the value. Asserts that every just-past value fails and every
    just-inside value passes (and the limit itself as at_limit says), naming each case that went the wrong way."""
    wrong = []
    for label, value, must_pass in edge_cases(limit, step, at_limit):
        got = bool(gate(value))
        if got != must_pass:
            wrong.append(f"{label}: {'PASS' if got else 'FAIL'}, must {'PASS' if must_pass else 'FAIL'}")
    assert not wrong, f"{what}: " + "; ".join(wrong)


def inside_value(limits):
    """A value well inside every one of `limits` (dicts {min, max}): the middle of a two-sided range, else
    10 % of the limit's size inside it."""
    lo = max((lim["min"] for lim in limits if "min" in lim), default=None)
    hi = min((lim["max"] for lim in limits if "max" in lim), default=None)
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    if lo is not None:
        return lo + 0.1 * max(1.0, abs(lo))
    return hi - 0.1 * max(1.0, abs(hi))


def row_points(block, row, corners=None, keep=lambda params: True):
    """[(corner name, Point)] inside the row's condition: each corner of its scope (of `corners` when given)
    times each parameter set of its condition that `keep` accepts, spread so that consecutive ones differ."""
    spec = block.spec
    names = [c.name for c in block_corners(spec.libraries)] if corners is None else list(corners)
    names = [c for c in names if row.holds_corner(c)]
    sets = [p for p in condition_params(spec, row.bench, row.condition) if keep(p)]
    return [(c, engine.make_point(block, row.bench, p)) for i, p in enumerate(sets)
            for c in names[i % len(names):] + names[:i % len(names)]]


def results_for(block, row, values, points):
    """One good Result per value, each at its own point of `points` ([(corner, Point)]), each asserted inside
    the row's condition (bench, corner scope, every condition key, temperature)."""
    assert len(points) >= len(values), f"{row.id}: {len(points)} points for {len(values)} values"
    out = []
    for value, (corner, p) in zip(values, points):
        res = engine.Result(row.bench, corner, p, {row.measure: value}, "", "deck.sp", "log.log")
        assert in_condition(block.spec, row, res), f"{row.id}: {corner} {p.id} is outside the row's condition"
        out.append(res)
    return out


def grid_steps_under(planted):
    """How many manufacturing grid steps a planted DRC spacing ({gap_um, rule_um} of aver_rect.faults) lies under
    its rule, from the PDK deck's own grid (0: exactly at the rule)."""
    from aver_rect.faults import drc_rule_value
    return round((planted["rule_um"] - planted["gap_um"]) / drc_rule_value("grid"), 6)
