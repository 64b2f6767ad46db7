"""The judges just past and just inside each limit, on both sides of a two-sided one, in both orders of the
points: the spec rows (check.evaluate, the datasheet's per-corner table), the Monte Carlo yield (engine.mc_yield),
the benches' validity checks (engine.judge), the stimulator's compliance design check, the convergence and
behavioural-model tolerances. No simulation: measured values are fed to the judges as if the benches gave them."""
import dataclasses
import functools

import pytest

from aver_rect import convergence, datasheet, engine, model
from aver_rect.blocks import stimulator
from aver_rect.check import evaluate, in_condition, report
from aver_rect.corners import TYPICAL, block_corners
from aver_rect.spec import blocks
from limits import hold_gate, inside_value, results_for, row_points
from shared_cases import case_yaml

CASE = "c-J1-judge"


@functools.lru_cache(None)
def block_of(name):
    return engine.load_block(name)          # the spec as every run loads it: validated and held to the freeze


def judge_row(block, row, results):
    """The verdict of `row` alone (the spec's other rows read other figures) by the kit's judge."""
    only = dataclasses.replace(block.spec, rows=[row])
    (v,) = evaluate(only, results)
    assert v.row is row and v.n_points == len(results)
    return v


def case_pairs():
    return case_yaml(CASE, "values.yaml")["pairs"]


def test_case_is_just_past_the_spec_limits():
    """Each listed worst lies within 1 % of a limit of the spec row as loaded (the case is about those limits),
    on the side its verdict says."""
    for e in case_pairs():
        row = block_of(e["block"]).spec.row(e["row"])
        lim = row.limit
        for x in ([e["worst"]] if "worst" in e else e["values"]):
            assert any(abs(x - v) <= 0.01 * abs(v) for v in lim.values()), (e, lim)
        past = [x for x in e["values"] if ("min" in lim and x < lim["min"]) or ("max" in lim and x > lim["max"])]
        assert bool(past) == (e["verdict"] == "FAIL"), (e, lim)


def test_case_pairs_in_both_orders():
    """Every entry of the case, in its order and reversed: the verdict and the reported worst (value and point)
    as listed."""
    wrong = []
    for e in case_pairs():
        block = block_of(e["block"])
        row = block.spec.row(e["row"])
        points = row_points(block, row)
        for values in (e["values"], e["values"][::-1]):
            res = results_for(block, row, values, points)
            v = judge_row(block, row, res)
            got = "PASS" if v.passed else "FAIL"
            worst = e.get("worst")
            at = res[values.index(worst)] if worst is not None else None
            if got != e["verdict"] or (v.value != worst if at else v.value not in values) or \
                    (at and f" {at.corner} {at.point.temp:g} °C" not in v.where):
                wrong.append(f"{e['block']} {e['row']} {values}: {got} worst {v.value} {v.where}, "
                             f"listed {e['verdict']} worst {worst}")
    assert not wrong, "\n".join(wrong)


def test_single_item_names_its_corner():
    """Fifteen corners of the block's corner set at one point, one just past the limit: FAIL, and the worst (in
    the row's verdict and in the datasheet's per-corner table) is that corner, whatever its place in the list."""
    c = case_yaml(CASE, "values.yaml")["single_item"]
    block = block_of(c["block"])
    row = block.spec.row(c["row"])
    corners = [k.name for k in block_corners(block.spec.libraries)]
    assert len(corners) == 15 and c["failing"]["corner"] in corners and c["worst_at"] == c["failing"]["corner"]
    # the case's point: 27 °C and, where the row holds amplitudes, A = 1.5 V (the case's own words)
    (p,) = {p for _, p in row_points(block, row, keep=lambda prm: prm["temp"] == 27.0
                                     and prm.get("amplitude_V", 1.5) == 1.5)}
    for order in (corners, corners[::-1]):
        values = [c["failing"]["value"] if k == c["failing"]["corner"] else c["others"] for k in order]
        res = results_for(block, row, values, [(k, p) for k in order])
        v = judge_row(block, row, res)
        assert ("PASS" if v.passed else "FAIL") == c["verdict"] and v.corners == 15, report([v])
        assert v.value == c["failing"]["value"] and f" {c['worst_at']} " in v.where, report([v])
        table = dict(datasheet.corner_table(dataclasses.replace(block.spec, rows=[row]), res))
        assert set(table) == set(corners)
        for k, vs in table.items():
            bad = k == c["worst_at"]
            assert vs[row.id].passed is not bad and vs[row.id].value == (c["failing"]["value"] if bad else c["others"])


# ---------------------------------------------------------------- every spec row, each side of its limit
def spice_rows():
    return [(b, r.id) for b in blocks() for r in block_of(b).spec.spice_rows()]


@pytest.mark.parametrize("name,rid", spice_rows(), ids=[f"{b}-{r}" for b, r in spice_rows()])
def test_every_row_just_past_and_just_inside(name, rid):
    """One point just past (or just inside) the limit beside one well inside, in both orders: FAIL (PASS), and the
    reported worst is the edge value."""
    block = block_of(name)
    row = block.spec.row(rid)
    points = row_points(block, row)
    good = inside_value([row.limit])

    def gate(value):
        orders = ([good, value], [value, good]) if len(points) > 1 else ([value],)   # one point: the value alone
        verdicts = [judge_row(block, row, results_for(block, row, vals, points)) for vals in orders]
        assert all(v.value == value for v in verdicts), report(verdicts)
        assert len({v.passed for v in verdicts}) == 1, report(verdicts)
        return verdicts[0].passed
    hold_gate(f"{name} row {rid}", gate, row.limit, at_limit=True)     # "at least 40 %": 40 % passes


# ---------------------------------------------------------------- Monte Carlo yield
def mc_blocks():
    return [b for b in blocks() if block_of(b).spec.monte_carlo]


@pytest.mark.parametrize("name", mc_blocks())
def test_mc_yield_just_past_and_just_inside(name):
    """Two runs, one with every figure well inside and one with one figure of one point at an edge of a row the
    Monte Carlo judges: just past fails that run (and names the row), just inside leaves the row unnamed (and the
    run passes when no other row judges that figure there). Every row, every side of its limit."""
    block = block_of(name)
    spec = block.spec
    rows = [r for r in spec.spice_rows() if r.bench == spec.monte_carlo["bench"]]
    points = engine.mc_points(block)
    good = {m: inside_value([r.limit for r in rows if r.measure == m]) for m in {r.measure for r in rows}}
    seed0 = spec.monte_carlo["seed0"]
    judged = set()
    for row in rows:
        at = next((p for p in points if in_condition(spec, row, engine.Result(row.bench, TYPICAL.name, p, {}, "", "",
                                                                              ""), any_corner=True)), None)
        if at is None:
            continue            # the Monte Carlo points lie outside this row's condition
        judged.add(row.id)
        others = [r for r in rows if r is not row and r.measure == row.measure
                  and in_condition(spec, r, engine.Result(r.bench, TYPICAL.name, at, {}, "", "", ""), True)]

        def gate(value):
            res = [engine.Result(row.bench, f"{TYPICAL.name} mismatch", p,
                                 dict(good, **({row.measure: value} if p is at and seed == seed0 + 1 else {})),
                                 "", "d", "l", seed=seed) for seed in (seed0, seed0 + 1) for p in points]
            for order in (res, res[::-1]):
                y = engine.mc_yield(spec, order)
                assert y["runs"] == 2 and seed0 not in y["failures"], y
                named = any(w.startswith(f"{row.id} = ") for w in y["failures"].get(seed0 + 1, []))
                if not others:
                    assert (y["passed"] == 2) is not named, y
            return not named
        hold_gate(f"{name} Monte Carlo row {row.id}", gate, row.limit)
    assert judged == set(engine.mc_yield(spec, [engine.Result(spec.monte_carlo["bench"], "tt/typ/typ mismatch", p,
                                                              dict(good), "", "d", "l", seed=seed0)
                                                for p in points])["rows"])


# ---------------------------------------------------------------- the benches' validity checks
def bench_checks():
    return [(b, n, c["key"]) for b in blocks() for n, bench in block_of(b).spec.benches.items() for c in bench.checks]


@pytest.mark.parametrize("name,bench,key", bench_checks(), ids=[f"{b}-{n}-{k}" for b, n, k in bench_checks()])
def test_bench_check_just_past_and_just_inside(name, bench, key):
    """engine.judge (every point of every bench): a figure just past a validity check fails the point with the
    check's message, one just inside leaves the point good."""
    b = block_of(name).spec.benches[bench]
    check = next(c for c in b.checks if c["key"] == key)
    limit = {k: check[k] for k in ("min", "max") if k in check}
    vals = {k: 1.0 for k in b.keys}
    vals.update((c["key"], inside_value([{k: c[k] for k in ("min", "max") if k in c}])) for c in b.checks)
    assert engine.judge(b, vals, "", 0) == ""

    def gate(value):
        err = engine.judge(b, dict(vals, **{key: value}), "", 0)
        assert err in ("", check["fail"].format(value=value))
        return err == ""
    hold_gate(f"{name} bench {bench} check {key}", gate, limit, at_limit=True)


def test_transient_end_just_short_fails():
    """A transient (or sweep) that ended short of its stop by more than 1e-5 of it is a failed point."""
    b = block_of("rectifier").spec.benches["rectifier_pce"]
    vals = {k: 1.0 for k in b.keys}
    vals.update((c["key"], inside_value([{k: c[k] for k in ("min", "max") if k in c}])) for c in b.checks)
    stop = vals["t_stop"] = 3e-6
    hold_gate("transient end", lambda t: engine.judge(b, dict(vals, t_end=t), "", 0) == "",
              {"min": stop * (1 - 1e-5)}, stop * 1e-7)


# ---------------------------------------------------------------- the stimulator's compliance design check
def test_compliance_margin_just_past_and_just_inside():
    """Compliance margin v_comp - needed >= 0 at every point, and v_comp counts only while the code's error at
    no load is below COMPLIANCE_ERR_PCT."""
    block = block_of("stimulator")
    spec = block.spec
    p = engine.make_point(block, stimulator.COMPLIANCE, dict(supply_V=2.0, code=15, temp=27.0))
    need = stimulator.needed_voltage(spec, 15)

    def verdict(v_comp, err0=0.0):
        res = [engine.Result(stimulator.COMPLIANCE, TYPICAL.name, p, dict(v_comp=v_comp, err0=err0), "", "d", "l")]
        (v,) = stimulator.extra_verdicts(spec, res, [])
        return v
    hold_gate("compliance margin", lambda m: verdict(need + m).passed, stimulator.COMPLIANCE_ROW.limit, 1e-6)
    hold_gate("compliance error at no load", lambda e: verdict(need + 0.5, e).passed,
              {"max": stimulator.COMPLIANCE_ERR_PCT}, 1e-6)


# ---------------------------------------------------------------- tolerances of the kit's own comparisons
def tolerance_keys():
    return [(b, k) for b in blocks() for k in getattr(block_of(b).module, "TOLERANCE", {})]


@pytest.mark.parametrize("name,key", tolerance_keys(), ids=[f"{b}-{k}" for b, k in tolerance_keys()])
def test_convergence_tolerance_both_sides(name, key):
    """make convergence: a figure that moved just more than its tolerance (either way) is OUT, just less is ok."""
    block = block_of(name)
    kind, tol = block.module.TOLERANCE[key]
    ref_value = 10.0
    p = row_points(block, block.spec.spice_rows()[0])[0][1]

    def gate(delta):
        value = {"abs": ref_value + delta, "rel": ref_value * (1 + delta / 100),
                 "mag": -(ref_value + delta)}[kind]        # mag: the sign may flip, the magnitude counts
        r = engine.Result(p.bench, TYPICAL.name, p, {key: value}, "", "d", "l")
        q = engine.Result(p.bench, TYPICAL.name, p, {key: ref_value}, "", "d", "l")
        ((_, _, errs),) = convergence.compare(block, [r], [q])
        return errs[key][2]
    hold_gate(f"{name} convergence {key} ({kind})", gate, {"min": -tol, "max": tol})


def test_model_tolerance_both_sides():
    """The behavioural model's acceptance: |Vout error| <= VOUT_TOL_PCT and |PCE error| <= PCE_TOL_PT per point."""
    block = block_of("rectifier")
    p = engine.make_point(block, "rectifier_pce", dict(amplitude_V=1.5, sweep="amp"))
    ref = engine.Result("rectifier_pce", TYPICAL.name, p, dict(vout=1.2, pce=60.0), "", "d", "l")

    def ok(vout, pce):
        (row,), _ = model.compare([ref], [engine.Result("rectifier_pce", TYPICAL.name, p, dict(vout=vout, pce=pce),
                                                        "", "d", "l")])
        return row["ok"]
    hold_gate("model Vout error", lambda e: ok(1.2 * (1 + e / 100), 60.0),
              {"min": -model.VOUT_TOL_PCT, "max": model.VOUT_TOL_PCT}, 1e-4)
    hold_gate("model PCE error", lambda e: ok(1.2, 60.0 + e), {"min": -model.PCE_TOL_PT, "max": model.PCE_TOL_PT}, 1e-4)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_a_non_finite_figure_is_a_failed_measurement(bad):
    """ngspice may echo nan or inf for a measurement it could not make: the point fails naming it (or the validity
    check an infinity breaks; NaN is neither below nor above a limit), and never reaches a judge as a number."""
    for name in blocks():
        for bench in block_of(name).spec.benches.values():
            vals = {k: 1.0 for k in bench.keys}
            vals.update((c["key"], inside_value([{k: c[k] for k in ("min", "max") if k in c}])) for c in bench.checks)
            for key in bench.keys:
                broken = [c["fail"].format(value=bad) for c in bench.checks if c["key"] == key
                          and (("min" in c and bad < c["min"]) or ("max" in c and bad > c["max"]))]
                err = engine.judge(bench, dict(vals, **{key: bad}), "", 0)
                assert err == (broken[0] if broken else f"measurement(s) {key} failed"), (name, bench.name, key, err)
