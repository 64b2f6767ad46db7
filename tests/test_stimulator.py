"""The stimulator benches in their short form, with real ngspice, plus a planted fault and failure paths,
and the 30-run fixed-seed Monte Carlo (yield, runs vary, seeds repeat, a planted fault fails it).

Short form: typical corner at 27 C, ss at 125 C, ff at -40 C; every code and both supply ends (accuracy and
charge on one transient per point, stimulator_pulse)."""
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
    # 3 corners x 3 decks (pulse = accuracy + charge, compliance, quiescent), one ngspice each, progress shown
    assert sum("stimulator_" in l and "points" in l for l in lines) == 9
    assert (run_dir / "stimulator_pulse_tt_typ_typ.sp").is_file() and (run_dir / "results.json").is_file()
    assert {r.bench for r in results} == {"stimulator_linearity", "stimulator_charge", "stimulator_quiescent",
                                          "stimulator_compliance"}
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


def test_pulse_deck_matches_separate_benches(tmp_path):
    # the merged deck must give the separate benches' numbers (same stimulus up to the linearity window)
    kw = dict(temps=[27], cell=None, codes=[1, 15], progress=lambda s: None,
              benches={"stimulator_linearity", "stimulator_charge"})
    _, merged, _ = st.run([st.TYPICAL], run_dir=tmp_path / "m", **kw)
    _, apart, _ = st.run([st.TYPICAL], run_dir=tmp_path / "a", merge=False, **kw)
    assert (tmp_path / "a" / "stimulator_linearity_tt_typ_typ.sp").is_file()
    a = {(r.bench, r.point.id): r.values for r in apart}
    for r in merged:
        for k, v in r.values.items():
            if k != "t_end":
                assert abs(v - a[(r.bench, r.point.id)][k]) <= 0.02 * abs(v) + 0.02, (r.bench, r.point.id, k)


# ---------------------------------------------------------------- Monte Carlo

@pytest.fixture(scope="module")
def mc30(tmp_path_factory):
    return st.run_mc(30, run_dir=tmp_path_factory.mktemp("mc"), progress=lambda s: None)


def test_mc30_yield_has_no_failing_run(mc30):
    y, results, run_dir = mc30
    print("\n" + st.format_mc_yield(y))
    assert y["runs"] == 30 and y["rows"] == ["accuracy", "charge_imbalance"]
    assert all(r.ok for r in results), [(r.seed, r.point.id, r.error) for r in results if not r.ok]
    assert not y["failures"] and y["passed"] == 30
    lo, hi = y["ci95"]
    assert 0.85 < lo < 0.9 and hi == 1.0                 # Wilson 95 % for 30/30: 88.6 ... 100 %
    assert sorted({r.seed for r in results}) == list(range(st.MC_SEED0, st.MC_SEED0 + 30))
    # mismatch really loaded: no subcircuit redefinition (stat + mismatch together silently removes it)
    for log in {r.log for r in results}:
        assert "redefinition" not in open(log).read()


def test_mc_runs_vary(mc30):
    _, results, _ = mc30
    # every run's whole set of numbers differs from every other run's
    runs = {}
    for r in results:
        runs.setdefault(r.seed, []).append(tuple(sorted(r.values.items())))
    assert len({tuple(v) for v in runs.values()}) == 30
    # per measure: values are echoed to 6 digits, so a rare tie is rounding, not a repeated draw
    for key in ("code_error", "i_cath_uA", "imbalance", "vr_mV"):     # vr_mV: I*R on rhigh (resistor mismatch)
        for pid, (mean, sigma, distinct, n) in st.mc_stats(results, key).items():
            assert n == 30 and distinct >= 27 and sigma > 0, (key, pid, distinct, sigma)
    # the LSB spreads as mirror mismatch predicts (0.2 ... 3 % sigma of the average current), not as noise
    lsb = [r.values["i_cath_uA"] / 5 for r in results if r.point.code == 1 and r.point.vdd == 3.3]
    import statistics
    assert 0.002 < statistics.stdev(lsb) < 0.03


def test_mc_same_seed_same_numbers(mc30, tmp_path):
    _, results, _ = mc30
    assert st.mc_repeat(results, run_dir=tmp_path, progress=lambda s: None) == 0.0


def test_mc_planted_fault_fails_yield(tmp_path):
    # planted fault: LSB branch 10 % too wide (n=5 -> 5.5): every run must fail accuracy at code 1, seeds named
    cell = _copy_cells(tmp_path)
    dac = tmp_path / "stim_dac.spice"
    text = dac.read_text()
    faulty = text.replace("XB0 OUT B EN0 IREF VSS stim_unit n=5", "XB0 OUT B EN0 IREF VSS stim_unit n=5.5")
    assert faulty != text
    dac.write_text(faulty)
    y, results, _ = st.run_mc(3, run_dir=tmp_path / "run", cell=cell, points=st.mc_points(((3.3, 1),)),
                              progress=lambda s: None)
    text = st.format_mc_yield(y)
    print("\n" + text)
    assert all(r.ok for r in results) and y["passed"] == 0 and len(y["failures"]) == 3
    assert "seed 2000 FAILS: accuracy = +" in text and "at code 1, VDD 3.3 V" in text
