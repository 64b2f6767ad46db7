"""Planted faults (issue 5): every check must catch the fault planted for it, and the good design must
pass the same checks in the same run. One GDS build, one DRC on the good GDS and one on the poly fault;
the runner is aver_rect.faults.run (also `python -m aver_rect.faults`)."""
import pytest

from aver_rect import faults as F

# (case, catcher) pairs the runner must report: a check that disappears from the runner fails here too
EXPECTED = [
    ("good", "PDK DRC"), ("good", "PDK LVS"), ("good", "own ring check"),
    ("good", "spec rows (tt 27 °C)"), ("good", "extracted spec rows"),
    ("nmos_quarter", "spec row vout"),
    ("open_gate", "PDK LVS"),
    ("short_out_rf", "PDK LVS"), ("short_out_rf", "extracted spec row vout"),
    ("poly_space", f"PDK DRC {F.POLY_RULE}"),
    ("no_ring", "own ring check"),
]


@pytest.fixture(scope="module")
def checks():
    res, secs = F.run(out=F.OUT / "pytest", progress=print)
    print(f"\n{F.table(res)}\n({secs} s)")
    return {(c.case, c.catcher): c for c in res}


def test_runner_reports_every_expected_check(checks):
    assert sorted(checks) == sorted(EXPECTED)


@pytest.mark.parametrize("case,catcher", EXPECTED, ids=[f"{c}-{k}" for c, k in EXPECTED])
def test_check(checks, case, catcher):
    c = checks[(case, catcher)]
    assert c.ok, f"{case} / {catcher}: {c.caught}"


def test_catches_are_specific(checks):
    """What was caught names the rule, the nets/devices or the spec row, not just 'failed'."""
    assert "vout=" in checks[("nmos_quarter", "spec row vout")].caught
    lvs_open = checks[("open_gate", "PDK LVS")].detail
    assert not lvs_open["match"] and any("Y" in p[:2] for p in lvs_open["bad_nets"]) and lvs_open["bad_devices"]
    lvs_short = checks[("short_out_rf", "PDK LVS")].detail
    named = {n for p in lvs_short["bad_nets"] for n in p[:2] if n}
    assert {"VOUT", "RFP"} <= named
    assert "vout=" in checks[("short_out_rf", "extracted spec row vout")].caught
    drc = checks[("poly_space", f"PDK DRC {F.POLY_RULE}")].detail
    assert drc["rules"].get(F.POLY_RULE, 0) > 0
    assert checks[("no_ring", "own ring check")].detail["outside"]
