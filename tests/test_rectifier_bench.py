"""The rectifier PCE bench in its short form, with real ngspice, and its failure paths."""
import re

import pytest

from aver_rect import ROOT
from aver_rect import rectifier
from aver_rect.bench import Point, run_corner
from aver_rect.corners import TYPICAL, Corner, parse_corner
from aver_rect.ngspice import parse_results

CELL = ROOT / "cells" / "rectifier.spice"


# CI's short form: the typical corner and the two corners the full run shows worst (ss/bcs hot for Vout,
# ff/bcs cold for ripple), each at its extreme temperature, with short characterisation sweeps.
SHORT_PLAN = [(TYPICAL, [27]), (parse_corner("ss/bcs"), [125]), (parse_corner("ff/bcs"), [-40])]
SHORT_SWEEPS = dict(amps=(1.0, 2.0, 3.0), loads=(5e3, 200e3), freqs=(6.78e6, 20.34e6))


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    lines = []
    verdicts, results, run_dir = rectifier.run(SHORT_PLAN, run_dir=tmp_path_factory.mktemp("short"), sweeps=True,
                                               progress=lines.append, **SHORT_SWEEPS)
    return verdicts, results, run_dir, lines


def test_short_form_meets_every_rectifier_row(short_run):
    verdicts, results, run_dir, lines = short_run
    print("\n" + rectifier.report(verdicts))
    assert {v.row.id for v in verdicts} == {"pce_typ", "pce_corners", "vout", "ripple", "startup", "stress"}
    assert all(r.ok for r in results), [r.error for r in results if not r.ok]
    assert all(v.passed for v in verdicts), rectifier.report(verdicts)
    assert {r.corner for r in results} == {"tt/typ", "ss/bcs", "ff/bcs"}
    assert any(l.startswith("[3/3] rectifier_pce") for l in lines)        # progress was shown
    assert (run_dir / "rectifier_pce_tt_typ.sp").is_file()
    assert (run_dir / "results.json").is_file() and (run_dir / "results.csv").is_file()


def test_each_corner_is_one_model_load(short_run):
    _, results, run_dir, _ = short_run
    for corner in ("tt_typ", "ss_bcs", "ff_bcs"):
        deck = (run_dir / f"rectifier_pce_{corner}.sp").read_text()
        log = (run_dir / f"rectifier_pce_{corner}.log").read_text()
        n_points = sum(1 for r in results if r.deck.endswith(f"rectifier_pce_{corner}.sp"))
        assert n_points >= 5
        assert deck.count(".lib cornerMOShv.lib") == 1 and deck.count(".lib cornerCAP.lib") == 1
        assert log.count("Circuit: ") == 1                   # ngspice parsed the circuit (and models) once
        assert log.count("@@ ") >= 2 * n_points              # and ran every point in that one process


def test_sweeps_cover_load_and_frequency(short_run):
    _, results, _, _ = short_run
    loads = sorted(r.point.load for r in results if r.point.sweep == "load")
    freqs = sorted(r.point.freq for r in results if r.point.sweep == "freq")
    assert loads == [5e3, 200e3] and freqs == [6.78e6, 20.34e6]
    assert len({(r.corner, r.point.id) for r in results}) == len(results)      # no point simulated twice
    by_load = {r.point.load: r.values["vout"] for r in results if r.point.sweep == "load"}
    assert by_load[200e3] > by_load[5e3]                    # lighter load, higher Vout


def test_stress_stays_under_rating_and_is_measured(short_run):
    _, results, _, _ = short_run
    worst = max(r.values["stress"] for r in results)
    at3 = [r.values for r in results if r.point.amp == 3.0]
    assert 2.5 < worst < 3.3
    assert all(v["vgd"] > 2.5 for v in at3)                 # |V(Y)-V(X)| reaches about the amplitude


def test_figures_are_physical(short_run):
    verdicts, results, _, _ = short_run
    by_amp = {r.point.amp: r.values for r in results if r.corner == "tt/typ" and r.point.sweep in ("spec", "amp")}
    # Vout grows with amplitude and stays under the lossless bound Vout = A
    vouts = [by_amp[a]["vout"] for a in sorted(by_amp)]
    assert vouts == sorted(vouts) and all(v < a for v, a in zip(vouts, sorted(by_amp)))
    assert 0 < by_amp[1.5]["pce"] < 100
    line = rectifier.report([v for v in verdicts if v.row.id == "pce_typ"])
    assert re.match(r"PCE\s+@1.5 V tt/typ 27 °C\s+\d+\.\d+ %\s+limit ≥ 50 %\s+brief ≥ 50 %\s+PASS", line), line


def test_same_point_gives_the_same_number(short_run, tmp_path):
    _, results, _, _ = short_run
    first = next(r for r in results if r.point.amp == 1.5 and r.corner == "tt/typ" and r.point.sweep == "spec")
    again = run_corner("rectifier_pce", TYPICAL, [first.point], tmp_path, CELL, "rectifier")[0]
    assert again.values == first.values


def test_missing_model_is_a_failed_figure_not_a_number(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk"))
    from aver_rect.ngspice import SimError
    with pytest.raises(SimError, match="PDK .spiceinit not found"):
        run_corner("rectifier_pce", TYPICAL, [Point("p", 1.5, 27)], tmp_path, CELL, "rectifier")


def test_broken_cell_reports_deck_and_log(tmp_path):
    cell = tmp_path / "broken.spice"
    cell.write_text(CELL.read_text().replace("sg13_hv_pmos", "sg13_hv_pmos_nosuch"))
    res = run_corner("rectifier_pce", TYPICAL, [Point("p", 1.5, 27)], tmp_path, cell, "rectifier")
    assert not res[0].ok and res[0].values == {}
    assert "simulation failed" in res[0].error
    assert res[0].log.endswith(".log") and res[0].deck.endswith(".sp")
    verdict_text = rectifier.report(rectifier.evaluate_results(res))
    assert "FAIL" in verdict_text and res[0].log in verdict_text and "PASS" not in verdict_text


def test_unsettled_point_is_rejected(tmp_path):
    # a 0.2 us settle window is far shorter than the start-up: the drift check must reject it
    p = Point("early", 1.5, 27, settle_us=0.2, cycles=2)
    res = run_corner("rectifier_pce", TYPICAL, [p], tmp_path, CELL, "rectifier")[0]
    assert not res.ok and "not settled" in res.error


def test_parse_results_keeps_failed_measurements_as_none():
    log = "junk\n@@ a1 pce=61.2 vout= ripple=$&m_ripple\n@@ a1 drift=0.01\n"
    assert parse_results(log) == {"a1": {"pce": 61.2, "vout": None, "ripple": None, "drift": 0.01}}


def test_unknown_corner_is_a_clear_error():
    with pytest.raises(ValueError, match="unknown MOS corner 'xx'"):
        parse_corner("xx/typ")
    with pytest.raises(ValueError, match="unknown CAP corner 'hot'"):
        Corner("tt", "hot")


def test_a_failed_corner_does_not_stop_the_batch(tmp_path):
    cell = tmp_path / "broken.spice"
    cell.write_text(CELL.read_text().replace("sg13_hv_pmos", "sg13_hv_pmos_nosuch"))
    from aver_rect.bench import run_parallel
    tasks = [("good", run_corner, ("rectifier_pce", TYPICAL, [Point("g", 1.5, 27)], tmp_path / "a", CELL, "rectifier")),
             ("bad", run_corner, ("rectifier_pce", TYPICAL, [Point("b", 1.5, 27)], tmp_path / "b", cell, "rectifier"))]
    res = {r.point.id: r for r in run_parallel(tasks, 2, progress=lambda s: None)}
    assert res["g"].ok and not res["b"].ok


def test_template_that_does_not_render_is_a_clear_error():
    from aver_rect.bench import render
    with pytest.raises(ValueError, match=r"rectifier_pce.sp.j2 does not render: 'corner' is undefined"):
        render("rectifier_pce", title="x", points=[], cell_path="x", cell_name="rectifier", stress=True)
    with pytest.raises(FileNotFoundError, match=r"rectifier_nosuch.sp.j2 does not exist"):
        render("rectifier_nosuch")


def test_device_iv_forward_against_reverse(tmp_path):
    recs, _ = rectifier.run_device_iv([TYPICAL], temps=(27,), run_dir=tmp_path, progress=lambda s: None)
    r = recs[0]
    assert not r["error"], r
    assert 100 < r["ron_n"] < 5000 and 100 < r["ron_p"] < 5000
    # forward current at 0.1 V is at least five decades above the reverse current at 3 V
    assert 0.1 / r["ron_n"] > 1e5 * r["irev_n"] and 0.1 / r["ron_p"] > 1e5 * r["irev_p"]


@pytest.fixture(scope="module")
def mc30(tmp_path_factory):
    return rectifier.run_mc(30, run_dir=tmp_path_factory.mktemp("mc"), progress=lambda s: None)


def test_monte_carlo_30_runs_meet_the_spec(mc30):
    y, results, _ = mc30
    print("\n" + rectifier.format_yield(y))
    assert y["runs"] == 30 and len(results) == 60
    assert not y["failures"], rectifier.format_yield(y)
    assert y["yield_"] == 1.0 and y["ci95"][0] > 0.85


def test_monte_carlo_varies_and_repeats(mc30, tmp_path):
    _, results, _ = mc30
    pce = [r.values["pce"] for r in results if r.point.amp == 1.5]
    assert len(set(pce)) == 30                           # mismatch really varies the circuit
    _, again, _ = rectifier.run_mc(3, run_dir=tmp_path, progress=lambda s: None)
    first = {(r.seed, r.point.amp): r.values for r in results if r.seed < 1003}
    assert {(r.seed, r.point.amp): r.values for r in again} == first   # same seed, same numbers


def test_yield_names_the_failing_seed_and_row():
    from aver_rect.bench import Result
    from aver_rect.spec import load_spec
    spec = load_spec(rectifier.SPEC)
    good = dict(pce=65.0, vout=1.1, ripple=40.0, t_startup=1.2, drift=0.01)
    res = [Result("rectifier_mc", "tt/typ mismatch", rectifier.make_point(spec, 1.5, 27), dict(good), "", "d", "l", 1000),
           Result("rectifier_mc", "tt/typ mismatch", rectifier.make_point(spec, 1.5, 27), dict(good, vout=0.9), "",
                  "d", "l", 1001)]
    y = rectifier.mc_yield(spec, res)
    assert y["runs"] == 2 and y["passed"] == 1 and list(y["failures"]) == [1001]
    assert "vout = 0.9 V" in y["failures"][1001][0]
