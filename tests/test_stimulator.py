"""The stimulator through the shared engine in its short form, with real ngspice: every row, a planted fault and
failure paths, and the 30-run fixed-seed Monte Carlo (yield, runs vary, seeds repeat, a planted fault fails it).

Short form: typical corner at 27 C and the corners of spec/stimulator.yaml (where each row of the full run is
worst); every code and both supply ends."""
import re
import shutil
import statistics

import pytest

from aver_rect import ROOT, engine
from aver_rect.check import format_yield, report
from aver_rect.corners import TYPICAL

CELLS = ROOT / "cells"
BLOCK = engine.load_block("stimulator")
SHORT = [(TYPICAL, [27.0])] + list(BLOCK.spec.extremes.items())


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    lines = []
    run = engine.run(BLOCK, SHORT, run_dir=tmp_path_factory.mktemp("stim"), progress=lines.append)
    return run, lines


def _copy_cells(dst):
    for f in list(CELLS.glob("stimulator*.spice")) + list(CELLS.glob("stim_*.spice")):
        shutil.copy(f, dst / f.name)
    return dst / "stimulator.spice"


def _lsb_units(dst, n):
    """A copy of the cells with the LSB branch at n elementary devices instead of 5 (a planted fault)."""
    cell = _copy_cells(dst)
    dac = dst / "stim_dac.spice"
    text = dac.read_text()
    faulty = text.replace("XB0 OUT B EN0 IREF VSS stim_unit n=5", f"XB0 OUT B EN0 IREF VSS stim_unit n={n}")
    assert faulty != text
    dac.write_text(faulty)
    return cell


def test_short_form_meets_every_stimulator_row(short_run):
    run, lines = short_run
    print("\n" + report(run.verdicts + run.extra))
    assert [v.row.id for v in run.verdicts] == ["accuracy", "charge_imbalance", "quiescent"]
    assert [v.row.id for v in run.extra] == ["compliance"]
    assert all(r.ok for r in run.results), [(r.corner, r.point.id, r.error) for r in run.results if not r.ok]
    assert run.passed, report(run.verdicts + run.extra)
    assert {r.bench for r in run.results} == {"stimulator_pulse", "stimulator_quiescent", "stimulator_compliance"}
    acc = run.verdicts[0]
    assert acc.n_points == len(SHORT) * 2 * 15 and acc.corners == len(SHORT)
    for deck in {r.deck for r in run.results}:
        text = open(deck).read()
        assert ".lib cornerRES.lib" in text and ".lib cornerCAP.lib" not in text     # MOS x RES block


def test_figures_are_physical(short_run):
    run, _ = short_run
    for r in run.results:
        code = r.point.params.get("code")
        if r.bench == "stimulator_pulse":
            assert abs(r.values["i_cath_uA"] / (5 * code) - 1) < 0.05 and abs(r.values["i_anod_uA"] / (5 * code) - 1) < 0.05
            assert abs(r.values["qc_nC"] / (0.25 * code) - 1) < 0.05      # ~ 5 uA x code x 50 us
            assert abs(r.values["vshort_mV"]) < abs(r.values["vres_mV"]) + 1e-3
    iq = [r.values["iq"] for r in run.results if r.bench == "stimulator_quiescent"]
    assert all(1.0 <= i < 2 for i in iq)        # the always-on 1 uA reference is counted


def test_report_line_format(short_run):
    run, _ = short_run
    line = report([run.verdicts[0]]).splitlines()[0]
    assert re.match(r"code current error vs 5 uA x code @supply \d\.?\d* V code \d+ \w+/\w+/\w+ -?\d+ °C\s+-?\d+\.?\d* %"
                    r"\s+limit ±5 %\s+brief ±5 %\s+PASS", line), line


def test_lsb_branch_halved_fails_accuracy(tmp_path):
    # planted fault: the LSB branch gets half its elementary devices (n=5 -> 2.5): code 1 is 50 % low
    cell = _lsb_units(tmp_path, 2.5)
    run = engine.run(BLOCK, [(TYPICAL, [27.0])], run_dir=tmp_path / "run", cell=cell, extra=False,
                     benches={"stimulator_pulse"}, progress=lambda s: None)
    acc = run.verdicts[0]
    print("\n" + report([acc]))
    assert all(r.ok for r in run.results)
    assert not acc.passed and acc.value < -40 and " code 1 " in acc.where


def test_broken_cell_is_a_fail_with_the_cause_never_a_number(tmp_path):
    cell = _copy_cells(tmp_path)
    (tmp_path / "stim_dac.spice").write_text((tmp_path / "stim_dac.spice").read_text()
                                             .replace("stim_unit n=40", "stim_unit_missing n=40"))
    run = engine.run(BLOCK, [(TYPICAL, [27.0])], run_dir=tmp_path / "run", cell=cell,
                     benches={"stimulator_quiescent"}, progress=lambda s: None)
    q = next(v for v in run.verdicts if v.row.id == "quiescent")
    assert not q.passed and q.value is None and q.failures
    text = report([q])
    assert "FAIL" in text and "deck " in text and "log " in text and "stim_unit_missing" in text


def test_aborted_analysis_is_rejected():
    bench = BLOCK.spec.benches["stimulator_pulse"]
    vals = {k: 1.0 for k in bench.keys}
    assert "transient aborted at 8.5e-05 of 0.000245" in engine.judge(bench, dict(vals, t_end=85e-6, t_stop=245e-6), "", 0)
    assert engine.judge(bench, dict(vals, t_end=245e-6, t_stop=245e-6), "", 0) == ""
    comp = BLOCK.spec.benches["stimulator_compliance"]
    assert "sweep aborted" in engine.judge(comp, dict(v_comp=1, err0=0, v_end=1.2, v_stop=2.0), "", 0)


# ---------------------------------------------------------------- Monte Carlo

@pytest.fixture(scope="module")
def mc30(tmp_path_factory):
    return engine.run_mc(BLOCK, 30, run_dir=tmp_path_factory.mktemp("mc"), progress=lambda s: None)


def test_mc30_yield_has_no_failing_run(mc30):
    y, results, _ = mc30
    print("\n" + format_yield(y))
    assert y["runs"] == 30 and y["rows"] == ["accuracy", "charge_imbalance"]
    assert all(r.ok for r in results), [(r.seed, r.point.id, r.error) for r in results if not r.ok]
    assert not y["failures"] and y["passed"] == 30
    lo, hi = y["ci95"]
    assert 0.85 < lo < 0.9 and hi == 1.0                 # Wilson 95 % for 30/30: 88.6 ... 100 %
    assert sorted({r.seed for r in results}) == list(range(2000, 2030))
    # mismatch really loaded: no subcircuit redefinition (stat + mismatch together silently removes it)
    for log in {r.log for r in results}:
        assert "redefinition" not in open(log).read()


def test_mc_runs_vary(mc30):
    _, results, _ = mc30
    runs = {}
    for r in results:
        runs.setdefault(r.seed, []).append(tuple(sorted(r.values.items())))
    assert len({tuple(v) for v in runs.values()}) == 30
    for key in ("code_error", "i_cath_uA", "imbalance", "vr_mV"):     # vr_mV: I*R on rhigh (resistor mismatch)
        for pid in {r.point.id for r in results}:
            xs = [r.values[key] for r in results if r.point.id == pid]
            assert len(xs) == 30 and len(set(xs)) >= 27 and statistics.stdev(xs) > 0, (key, pid)
    # the LSB spreads as mirror mismatch predicts (0.2 ... 3 % sigma of the average current), not as noise
    lsb = [r.values["i_cath_uA"] / 5 for r in results if r.point.code == 1 and r.point.supply_V == 3.3]
    assert 0.002 < statistics.stdev(lsb) < 0.03


def test_mc_same_seed_same_numbers(mc30, tmp_path):
    _, results, _ = mc30
    _, again, _ = engine.run_mc(BLOCK, 2, run_dir=tmp_path, progress=lambda s: None, first=5)
    ref = {(r.seed, r.point.id): r.values for r in results}
    assert again and all(r.values == ref[(r.seed, r.point.id)] for r in again)


def test_mc_planted_fault_fails_yield(tmp_path):
    # planted fault: LSB branch 10 % too wide (n=5 -> 5.5): every run must fail accuracy at code 1, seeds named
    cell = _lsb_units(tmp_path, 5.5)
    y, results, _ = engine.run_mc(BLOCK, 3, run_dir=tmp_path / "run", cell=cell, progress=lambda s: None)
    text = format_yield(y)
    print("\n" + text)
    assert all(r.ok for r in results) and y["passed"] == 0 and len(y["failures"]) == 3
    assert "seed 2000 FAILS: accuracy = " in text and "at supply 3.3 V code 1" in text
