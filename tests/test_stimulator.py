"""The stimulator benches in their short form, with real ngspice, plus a planted fault and failure paths.

Short form: typical corner at 27 C, ss at 125 C, ff at -40 C; every code and both supply ends."""
import re
import shutil

import pytest

from aver_rect import ROOT
from aver_rect import stimulator as st

CELLS = ROOT / "cells"
SHORT = {st.TYPICAL: [27], st.StimCorner("ss"): [125], st.StimCorner("ff"): [-40]}


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    lines = []
    verdicts, results, run_dir = st.run(list(SHORT), temps=SHORT, run_dir=tmp_path_factory.mktemp("stim"),
                                        progress=lines.append)
    return verdicts, results, run_dir, lines


def _copy_cells(dst):
    for f in list(CELLS.glob("stimulator*.spice")) + list(CELLS.glob("stim_*.spice")):
        shutil.copy(f, dst / f.name)
    return dst / "stimulator.spice"


def test_short_form_meets_every_stimulator_row(short_run):
    verdicts, results, run_dir, lines = short_run
    print("\n" + st.report(verdicts))
    assert {v.row_id for v in verdicts} >= {"accuracy", "charge_imbalance", "quiescent"}
    assert all(r.ok for r in results), [(r.corner, r.point.id, r.error) for r in results if not r.ok]
    assert all(v.passed for v in verdicts), st.report(verdicts)
    # 3 corners x 4 benches, one deck (one ngspice process) each, progress shown as they finish
    assert sum("stimulator_" in l and "points" in l for l in lines) == 12
    assert (run_dir / "stimulator_linearity_tt_typ_typ.sp").is_file() and (run_dir / "results.json").is_file()
    acc = next(v for v in verdicts if v.row_id == "accuracy")
    assert acc.n_points == 3 * 2 * 15


def test_figures_are_physical(short_run):
    _, results, _, _ = short_run
    lin = {(r.corner, r.point.vdd, r.point.code): r.values for r in results if r.bench == "stimulator_linearity"}
    for (corner, vdd, code), v in lin.items():
        assert abs(v["i_cath_uA"] / (5 * code) - 1) < 0.05 and abs(v["i_anod_uA"] / (5 * code) - 1) < 0.05
    # charge per phase ~ 5 uA x code x 50 us
    for r in results:
        if r.bench == "stimulator_charge":
            assert abs(r.values["qc_nC"] / (0.25 * r.point.code) - 1) < 0.05
            assert abs(r.values["vshort_mV"]) < abs(r.values["vres_mV"]) + 1e-3
    iq = [r.values["iq"] for r in results if r.bench == "stimulator_quiescent"]
    assert all(st.IREF_A * 1e6 <= i < 2 for i in iq)        # the always-on reference is counted


def test_report_line_format(short_run):
    verdicts, _, _, _ = short_run
    line = st.report([v for v in verdicts if v.row_id == "accuracy"]).splitlines()[0]
    assert re.match(r"accuracy \(code error\) @code \d+ VDD \d\.\d V \w+/\w+/\w+ -?\d+ °C   -?\d+\.?\d* %   "
                    r"limit ±5 %   brief ±5 %   PASS", line), line


def test_lsb_branch_halved_fails_accuracy(tmp_path):
    # planted fault: the LSB branch gets half its elementary devices (n=5 -> 2.5): code 1 is 50 % low
    cell = _copy_cells(tmp_path)
    dac = tmp_path / "stim_dac.spice"
    text = dac.read_text()
    faulty = text.replace("XB0 OUT B EN0 IREF VSS stim_unit n=5", "XB0 OUT B EN0 IREF VSS stim_unit n=2.5")
    assert faulty != text
    dac.write_text(faulty)
    verdicts, results, _ = st.run([st.TYPICAL], temps=[27], run_dir=tmp_path / "run", cell=cell,
                                  benches={"stimulator_linearity"}, codes=[1, 2, 3], progress=lambda s: None)
    acc = next(v for v in verdicts if v.row_id == "accuracy")
    print("\n" + st.format_verdict(acc))
    assert all(r.ok for r in results)
    assert not acc.passed and acc.value < -40 and "@code 1 " in acc.where


def test_broken_cell_is_a_fail_with_paths_never_a_number(tmp_path):
    cell = _copy_cells(tmp_path)
    (tmp_path / "stim_dac.spice").write_text((tmp_path / "stim_dac.spice").read_text()
                                             .replace("stim_unit n=40", "stim_unit_missing n=40"))
    verdicts, results, _ = st.run([st.TYPICAL], temps=[27], run_dir=tmp_path / "run", cell=cell,
                                  benches={"stimulator_quiescent"}, progress=lambda s: None)
    q = next(v for v in verdicts if v.row_id == "quiescent")
    assert not q.passed and q.value is None and q.failures
    text = st.format_verdict(q)
    assert "FAIL" in text and "deck " in text and "log " in text


def test_aborted_analysis_is_rejected():
    p = st.Point("x", 2.0, 1, 27.0)
    assert "aborted" in st._incomplete("stimulator_charge", p, {"t_end": 85e-6})
    assert st._incomplete("stimulator_charge", p, {"t_end": st.TIMING["s1"]}) == ""
    assert "aborted" in st._incomplete("stimulator_compliance", p, {"v_end": 1.2})


def test_corner_parsing():
    assert st.parse_corner("ss/wcs/bcs") == st.StimCorner("ss", "wcs", "bcs")
    assert st.parse_corners("typical") == [st.TYPICAL] and len(st.parse_corners("all")) == 15 and len(st.parse_corners("full")) == 45
    with pytest.raises(ValueError, match="RES corner"):
        st.parse_corner("tt/typ/xx")
