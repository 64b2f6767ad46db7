"""The rectifier PCE bench in its short form, with real ngspice, and its failure paths."""
import re

import pytest

from aver_rect import ROOT
from aver_rect import rectifier
from aver_rect.bench import Point, run_corner
from aver_rect.corners import TYPICAL, Corner, parse_corner
from aver_rect.ngspice import parse_results

CELL = ROOT / "cells" / "rectifier.spice"


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """Short form: typical corner, 27 C, every amplitude of the spec rows."""
    lines = []
    verdicts, results, run_dir = rectifier.run([TYPICAL], temps=[27], run_dir=tmp_path_factory.mktemp("short"),
                                               progress=lines.append)
    return verdicts, results, run_dir, lines


def test_short_form_meets_every_rectifier_row(short_run):
    verdicts, results, run_dir, lines = short_run
    print("\n" + rectifier.report(verdicts))
    assert {v.row.id for v in verdicts} == {"pce_typ", "pce_corners", "vout", "ripple", "startup"}
    assert all(r.ok for r in results), [r.error for r in results if not r.ok]
    assert all(v.passed for v in verdicts), rectifier.report(verdicts)
    assert any("[1/1] rectifier_pce tt/typ" in l for l in lines)        # progress was shown
    assert (run_dir / "rectifier_pce_tt_typ.sp").is_file() and (run_dir / "results.json").is_file()


def test_figures_are_physical(short_run):
    verdicts, results, _, _ = short_run
    by_amp = {r.point.amp: r.values for r in results}
    # Vout grows with amplitude and stays under the lossless bound Vout = A
    vouts = [by_amp[a]["vout"] for a in sorted(by_amp)]
    assert vouts == sorted(vouts) and all(v < a for v, a in zip(vouts, sorted(by_amp)))
    assert 0 < by_amp[1.5]["pce"] < 100
    line = rectifier.report([v for v in verdicts if v.row.id == "pce_typ"])
    assert re.match(r"PCE\s+@1.5 V tt/typ 27 °C\s+\d+\.\d+ %\s+limit ≥ 50 %\s+brief ≥ 50 %\s+PASS", line), line


def test_same_point_gives_the_same_number(short_run, tmp_path):
    _, results, _, _ = short_run
    first = next(r for r in results if r.point.amp == 1.5)
    again = run_corner("rectifier_pce", TYPICAL, [first.point], tmp_path, CELL, "rectifier")[0]
    assert again.values == first.values


def test_quarter_width_nmos_fails_the_spec(tmp_path):
    # planted fault: all NMOS widths cut to a quarter; the spec check must catch it
    text = CELL.read_text()
    faulty = re.sub(r"(XMN\d .* sg13_hv_nmos w=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) / 4:g}u", text)
    assert faulty.count("w=1.5u") == 2
    cell = tmp_path / "rectifier_nmos_quarter.spice"
    cell.write_text(faulty)
    verdicts, _, _ = rectifier.run([TYPICAL], temps=[27], run_dir=tmp_path / "run", cell=cell,
                                   progress=lambda s: None)
    failed = {v.row.id for v in verdicts if not v.passed}
    assert "vout" in failed, rectifier.report(verdicts)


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
