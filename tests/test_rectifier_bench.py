"""The rectifier through the shared engine, in its short form, with real ngspice, and its failure paths."""
import re

import numpy as np
import pytest

from aver_rect import ROOT, engine
from aver_rect.blocks import rectifier
from aver_rect.check import against_unmet, evaluate, failing_row, format_yield, in_condition, report
from aver_rect.corners import TYPICAL, Corner
from aver_rect.ngspice import parse_results

CELL = ROOT / "cells" / "rectifier.spice"
BLOCK = engine.load_block("rectifier")
SHORT = [(TYPICAL, [27.0])] + list(BLOCK.spec.extremes.items())


def point(amp=1.5, temp=27.0, **kw):
    return engine.make_point(BLOCK, rectifier.BENCH, dict(amplitude_V=amp, temp=temp, **kw))


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    lines = []
    run = engine.run(BLOCK, SHORT, run_dir=tmp_path_factory.mktemp("short"), sweeps=rectifier.SHORT_SWEEPS,
                     progress=lines.append)
    return run, lines


def test_short_form_fails_only_the_listed_rows(short_run):
    """Every row is judged, in order; the rows that fail are exactly the rectifier's listed misses
    (spec/unmet.yaml: PCE over the input range, at 3.0 V), shown as FAIL, and the run's verdict is FAIL."""
    run, lines = short_run
    print("\n" + report(run.verdicts))
    assert [v.row.id for v in run.verdicts] == [r.id for r in BLOCK.spec.figures()]   # every row, in order
    assert all(r.ok for r in run.results), [r.error for r in run.results if not r.ok]
    hidden, stale = against_unmet("rectifier", run.verdicts)
    assert not hidden and not stale, f"failing, not listed: {hidden}; listed, passing: {stale}\n{report(run.verdicts)}"
    pce = next(v for v in run.verdicts if v.row.id == "pce_corners")
    assert not pce.passed and "@amplitude 3 V" in pce.where and "FAIL" in report([pce])
    assert not run.passed
    assert {r.corner for r in run.results} == {"tt/typ/typ"} | {c.name for c in BLOCK.spec.extremes}
    assert any(re.match(r"\[\d+/\d+\] rectifier_pce_", ln) for ln in lines)          # progress was shown
    assert (run.run_dir / "results.json").is_file() and (run.run_dir / "results.csv").is_file()
    area = next(v for v in run.verdicts if v.row.id == "area")
    assert not area.counts and "sign-off" in report([area])                        # listed, judged by the layout


def test_each_deck_is_one_model_load(short_run):
    run, _ = short_run
    decks = {r.deck for r in run.results}
    assert len(decks) >= 3
    for deck in decks:
        text = open(deck).read()
        log = open(deck[:-3] + ".log").read()
        n_points = sum(1 for r in run.results if r.deck == deck)
        assert text.count(".lib cornerMOShv.lib") == 1 and text.count(".lib cornerCAP.lib") == 1
        assert ".lib cornerRES.lib" not in text                      # the rectifier holds no resistor
        assert log.count("Circuit: ") == 1                           # ngspice parsed circuit and models once
        assert log.count("@@ ") == 2 * n_points                      # and ran every point in that one process


def test_sweeps_cover_load_and_frequency(short_run):
    run, _ = short_run
    typ = [r for r in run.results if r.corner == TYPICAL.name]
    loads = sorted(r.point.load_ohm for r in typ if r.point.load_ohm != 20e3)
    freqs = sorted(r.point.frequency_Hz for r in typ if r.point.frequency_Hz != 13.56e6)
    assert loads == [5e3, 200e3] and freqs == [6.78e6, 20.34e6]
    assert len({(r.corner, r.point.id) for r in run.results}) == len(run.results)     # no point simulated twice
    by_load = {r.point.load_ohm: r.values["vout"] for r in typ if r.point.load_ohm != 20e3}
    assert by_load[200e3] > by_load[5e3]                    # lighter load, higher Vout


def test_stress_stays_under_rating_and_is_measured(short_run):
    run, _ = short_run
    worst = max(r.values["stress"] for r in run.results)
    at3 = [r.values for r in run.results if r.point.amplitude_V == 3.0]
    assert 2.5 < worst < 3.3
    assert all(v["vgd"] > 2.5 for v in at3)                 # |V(Y)-V(X)| reaches about the amplitude


def test_figures_are_physical(short_run):
    run, _ = short_run
    by_amp = {r.point.amplitude_V: r.values for r in run.results if r.corner == TYPICAL.name
              and r.point.temp == 27 and r.point.load_ohm == 20e3 and r.point.frequency_Hz == 13.56e6}
    vouts = [by_amp[a]["vout"] for a in sorted(by_amp)]
    assert vouts == sorted(vouts) and all(v < a for v, a in zip(vouts, sorted(by_amp)))
    assert 0 < by_amp[1.5]["pce"] < 100
    line = report([v for v in run.verdicts if v.row.id == "pce_typ"])
    assert re.match(r"PCE\s+@amplitude 1.5 V tt/typ/typ 27 °C\s+\d+\.\d+ %\s+limit ≥ 50 %\s+brief ≥ 50 %\s+PASS",
                    line), line


def test_same_point_gives_the_same_number(short_run, tmp_path):
    run, _ = short_run
    first = next(r for r in run.results if r.point.id == point().id and r.corner == TYPICAL.name)
    again = engine.run_deck_points(BLOCK, rectifier.BENCH, TYPICAL, [first.point], tmp_path, CELL, "again")[0]
    assert again.values == first.values and again.cpu > 0


def test_each_corner_keeps_its_own_waveform(tmp_path):
    """Every corner's deck of a run writes into one folder with the same point ids: the waveform a plot reads
    must be its own corner's (a file named by the point alone held whichever corner finished last)."""
    run = engine.run(BLOCK, [(TYPICAL, [27.0]), (Corner("ss", "wcs"), [27.0])], run_dir=tmp_path,
                     benches={rectifier.BENCH}, extra=False, progress=lambda s: None)
    waves = {r.corner: r for r in run.results if r.ok and r.point.waves}
    assert set(waves) == {"tt/typ/typ", "ss/wcs/typ"}
    t90 = {c: r.values["t_startup"] for c, r in waves.items()}
    assert t90["ss/wcs/typ"] > 1.1 * t90["tt/typ/typ"]                    # the two corners are told apart
    for c, r in waves.items():
        t, v = np.loadtxt(engine.wave_file(run.run_dir, r, "waves"))[:, :2].T
        i = int(np.argmax(v >= 0.9 * r.values["vout"]))                   # the plot's 90 % crossing
        assert t[i] * 1e6 == pytest.approx(t90[c], rel=0.02), c


def test_every_waveform_a_bench_writes_names_its_corner():
    """The rule above for every bench: each `wrdata` file name starts with the deck's corner tag."""
    for f in sorted((ROOT / "benches").glob("*.j2")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if "wrdata " in line:
                assert "wrdata {{ corner.tag }}_" in line, f"{f.name}:{n}: {line.strip()}"


def test_missing_pdk_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk"))
    from aver_rect.ngspice import SimError
    with pytest.raises(SimError, match="PDK .spiceinit not found"):
        engine.run_deck_points(BLOCK, rectifier.BENCH, TYPICAL, [point()], tmp_path, CELL, "x")


def test_unsettled_point_is_rejected(tmp_path, monkeypatch):
    # a 0.1 us settle window (0.3 us on the retry) is far shorter than the start-up: the drift check must reject
    # it, retry or not
    monkeypatch.setitem(rectifier.SETTINGS, "settle_us", 0.1)
    monkeypatch.setitem(rectifier.SETTINGS, "settle_tau", 0)
    monkeypatch.setitem(rectifier.SETTINGS, "cycles", 2)
    res = engine.run_deck_points(BLOCK, rectifier.BENCH, TYPICAL, [point()], tmp_path, CELL, "early")[0]
    assert not res.ok and "not settled" in res.error and "re-simulated" in res.note and "3× longer settle" in res.note


def test_parse_results_keeps_failed_measurements_as_none():
    log = "junk\n@@ a1 pce=61.2 vout= ripple=$&m_ripple\n@@ a1 drift=0.01\n"
    assert parse_results(log) == {"a1": {"pce": 61.2, "vout": None, "ripple": None, "drift": 0.01}}


def test_a_failed_deck_does_not_stop_the_batch(tmp_path):
    cell = tmp_path / "broken.spice"
    cell.write_text(CELL.read_text().replace("sg13_hv_pmos", "sg13_hv_pmos_nosuch"))
    tasks = [("good", engine.run_deck_points, (BLOCK, rectifier.BENCH, TYPICAL, [point()], tmp_path / "a", CELL, "g")),
             ("bad", engine.run_deck_points, (BLOCK, rectifier.BENCH, TYPICAL, [point()], tmp_path / "b", cell, "b"))]
    res = {r.deck.split("/")[-2]: r for r in engine.run_parallel(tasks, 2, progress=lambda s: None)}
    assert res["a"].ok and not res["b"].ok


def test_device_iv_forward_against_reverse(tmp_path):
    res, _ = rectifier.device_iv(engine, BLOCK, [TYPICAL], temps=(27,), run_dir=tmp_path, progress=lambda s: None)
    r = res[0]
    assert r.ok, r.error
    v = r.values
    assert 100 < v["ron_n"] < 5000 and 100 < v["ron_p"] < 5000
    # forward current at 0.1 V is at least five decades above the reverse current at 3 V
    assert 0.1 / v["ron_n"] > 1e5 * v["irev_n"] and 0.1 / v["ron_p"] > 1e5 * v["irev_p"]


# ---------------------------------------------------------------- Monte Carlo (the shared path)
@pytest.fixture(scope="module")
def mc30(tmp_path_factory):
    return engine.run_mc(BLOCK, 30, run_dir=tmp_path_factory.mktemp("mc"), progress=lambda s: None)


def test_monte_carlo_30_runs_fail_only_the_listed_rows(mc30):
    """The yield is over every row: a listed miss (PCE at 3.0 V) fails every run, and it is the only reason any
    run fails; the other rows hold in every run."""
    from aver_rect.spec import unmet_rows
    y, results, _ = mc30
    print("\n" + format_yield(y))
    assert y["runs"] == 30 and len(results) == 60
    listed = set(unmet_rows("rectifier"))
    reasons = [why for whys in y["failures"].values() for why in whys]
    assert all(failing_row(why) in listed for why in reasons), format_yield(y)
    assert {failing_row(why) for why in reasons} == listed & set(y["rows"])
    assert y["passed"] == 30 - len(y["failures"]) and len(y["failures"]) == 30
    assert {"pce_typ", "vout", "ripple", "startup", "stress"} <= set(y["rows"])
    for deck in {r.deck for r in results}:
        text = open(deck).read()
        assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text and "redefinition" not in \
            open(deck[:-3] + ".log").read()


def test_monte_carlo_varies_and_repeats(mc30, tmp_path):
    _, results, _ = mc30
    pce = [r.values["pce"] for r in results if r.point.amplitude_V == 1.5]
    assert len(set(pce)) == 30                           # mismatch really varies the circuit
    _, again, _ = engine.run_mc(BLOCK, 3, run_dir=tmp_path, progress=lambda s: None)
    first = {(r.seed, r.point.id): r.values for r in results if r.seed < 1003}
    assert {(r.seed, r.point.id): r.values for r in again} == first   # same seed, same numbers


def test_yield_names_the_failing_seed_and_row():
    good = dict(pce=65.0, vout=1.1, ripple=40.0, t_startup=1.2, drift=0.01, stress=2.0)
    p = point()
    res = [engine.Result(rectifier.BENCH, "tt/typ/typ mismatch", p, dict(good), "", "d", "l", seed=1000),
           engine.Result(rectifier.BENCH, "tt/typ/typ mismatch", p, dict(good, vout=0.9), "", "d", "l", seed=1001)]
    y = engine.mc_yield(BLOCK.spec, res)
    assert y["runs"] == 2 and y["passed"] == 1 and list(y["failures"]) == [1001]
    assert "vout = 0.9 V at amplitude 1.5 V" in y["failures"][1001][0]


def test_evaluate_takes_the_worst_point_and_fails_on_a_failed_one():
    p1, p2 = point(1.5, 27.0), point(1.5, -40.0)
    ok = dict(pce=65.0, vout=1.1, ripple=40.0, t_startup=1.2, drift=0.01, stress=2.0)
    res = [engine.Result(rectifier.BENCH, "ss/wcs/typ", p1, dict(ok, vout=1.02), "", "d", "l"),
           engine.Result(rectifier.BENCH, "ff/bcs/typ", p2, dict(ok), "", "d", "l")]
    vout = next(v for v in evaluate(BLOCK.spec, res) if v.row.id == "vout")
    assert vout.passed and vout.value == 1.02 and "ss/wcs/typ" in vout.where and vout.corners == 2
    res.append(engine.Result(rectifier.BENCH, "tt/typ/typ", p1, {}, "no result: boom", "deck.sp", "log.log"))
    vout = next(v for v in evaluate(BLOCK.spec, res) if v.row.id == "vout")
    assert not vout.passed and "no result: boom" in report([vout]) and "log.log" in report([vout])


# ---------------------------------------------------------------- case c-R1: PCE over the input range
def test_case_r1_pce_row_over_the_input_range(tmp_path):
    """Case c-R1: the kit's bench at the case's points, on the cell as landed and with every NMOS at a quarter of
    its width (the requirement's first planted fault): each PCE within the case's ±1.0 point of its independent
    figure, each point inside the pce_corners row, and the row's verdict at each point as the case gives it."""
    from aver_rect import faults as F
    from aver_rect.corners import parse_corner
    from shared_cases import case_yaml
    case = case_yaml("c-R1-pce-range", "points.yaml")
    quarter, _ = F.gen_nmos_quarter(tmp_path / "cells")
    row = BLOCK.spec.row("pce_corners")
    checked = 0
    for cell_key, cell in (("cell_as_landed", CELL), ("nmos_quarter", quarter)):
        by_corner = {}
        for p in case[cell_key]:
            by_corner.setdefault(parse_corner(p["corner"]), []).append(p)
        for corner, pts in by_corner.items():
            points = [point(p["amplitude"], float(p["temp"])) for p in pts]
            res = engine.run_deck_points(BLOCK, rectifier.BENCH, corner, points, tmp_path / cell_key, cell,
                                         f"r1_{corner.tag}")
            for p, r in zip(pts, res):
                assert r.ok, (cell_key, p, r.error)
                assert in_condition(BLOCK.spec, row, r), (cell_key, p)
                assert abs(r.values["pce"] - p["pce"]) <= 1.0, (cell_key, p, r.values["pce"])
                assert ("PASS" if row.passes(r.values["pce"]) else "FAIL") == p["verdict"], (cell_key, p, r.values["pce"])
                checked += 1
    assert checked == len(case["cell_as_landed"]) + len(case["nmos_quarter"]) >= 7
