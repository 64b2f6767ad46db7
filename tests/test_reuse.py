"""A datasheet may take the points of an earlier run or Monte Carlo of the same block instead of simulating them
again, only when every point of its plan is there with the fingerprint it has now (the point's own deck and every
netlist it includes). Shown on the rectifier's typical corner (seconds); each refusal on a planted difference."""
import json
import re

import pytest

from aver_rect import ROOT, engine
from aver_rect.corners import TYPICAL

BLOCK = engine.load_block("rectifier")
PLAN = [(TYPICAL, None)]


@pytest.fixture(scope="module")
def first(tmp_path_factory):
    return engine.run(BLOCK, PLAN, run_dir=tmp_path_factory.mktemp("run"), progress=lambda s: None)


def _values(run):
    return [(v.row.id, v.value, v.where, v.passed) for v in run.verdicts]


def test_reused_run_gives_the_same_verdicts(first):
    again = engine.reuse_run(BLOCK, PLAN, first.run_dir)
    assert len(again.results) == len(first.results) > 5
    assert _values(again) == _values(first)
    assert [r.values for r in again.results] == [r.values for r in first.results]


def test_a_changed_netlist_is_refused(first, tmp_path):
    """Points simulated on a cell with one device changed are not the block's: refused, naming a point."""
    cell = tmp_path / "rectifier.spice"
    text, n = re.subn(r"(XMN1 .*?w=)6u", r"\g<1>5u", (ROOT / "cells" / "rectifier.spice").read_text(), count=1)
    assert n == 1
    cell.write_text(text)
    other = engine.run(BLOCK, PLAN, run_dir=tmp_path / "run", cell=cell, progress=lambda s: None)
    with pytest.raises(engine.RunError, match="its deck or an included netlist differs from the run's"):
        engine.reuse_run(BLOCK, PLAN, other.run_dir)


def test_a_missing_point_is_refused(first, tmp_path):
    stored = json.loads((first.run_dir / "results.points.json").read_text())
    (tmp_path / "results.points.json").write_text(json.dumps(stored[1:]))
    with pytest.raises(engine.RunError, match=re.escape(f"{stored[0]['id']}: not in it")):
        engine.reuse_run(BLOCK, PLAN, tmp_path)


def test_a_point_of_another_plan_is_refused(first):
    """The same folder does not stand for a wider plan (extreme corners it never simulated)."""
    with pytest.raises(engine.RunError, match="not in it"):
        engine.reuse_run(BLOCK, PLAN + list(BLOCK.spec.extremes.items()), first.run_dir)


def test_monte_carlo_reused_only_for_the_runs_it_holds(tmp_path):
    y, res, run_dir = engine.run_mc(BLOCK, 3, run_dir=tmp_path / "mc", progress=lambda s: None)
    y2, res2, _ = engine.reuse_mc(BLOCK, 3, run_dir)
    # the same verdicts as the runs themselves (every run fails the listed PCE miss at 3.0 V: spec/unmet.yaml)
    assert (y2["runs"], y2["passed"], y2["failures"]) == (y["runs"], y["passed"], y["failures"]) and y["runs"] == 3
    assert [r.values for r in res2] == [r.values for r in sorted(res, key=lambda r: (r.seed, r.point.id))]
    with pytest.raises(engine.RunError, match="run 3: not in it"):
        engine.reuse_mc(BLOCK, 4, run_dir)
