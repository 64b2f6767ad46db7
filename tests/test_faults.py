"""Planted faults (Front-end requirements, Planted faults): every check must catch the fault planted for it with a message naming
what is wrong. The good design's verdicts come from the sign-off (tests/test_layout.py); the runner is
aver_rect.faults.run (also `python -m aver_rect.faults`, which runs the good design's checks too)."""
import re

import pytest

from aver_rect import faults as F
from limits import grid_steps_under
from signoff_shared import fault_checks

EXPECTED = [
    ("nmos_quarter", "spec rows vout and pce_corners"),
    ("open_gate", "PDK LVS"),
    ("short_out_rf", "PDK LVS"), ("short_out_rf", "extracted spec row vout"),
    ("poly_space", f"PDK DRC {F.POLY_RULE}"), ("poly_space_at_rule", "PDK DRC (must pass: at the rule)"),
    ("no_ring", "own ring check"),
    ("swap_pins", "PDK LVS"),
    ("float_pin", "PDK LVS"),
    ("w_change", "PDK LVS"),
    ("narrow_vout", "PDK LVS (must pass: same net)"), ("narrow_vout", "R+C extracted spec rows"),
    ("stale_gds", "stale GDS -> rebuild -> LVS"),
]


@pytest.fixture(scope="module")
def checks():
    res, secs = fault_checks()
    print(f"\n{F.table(res)}\n({secs} s)")
    return {(c.case, c.catcher): c for c in res}


def test_runner_reports_every_expected_check(checks):
    assert sorted(checks) == sorted(EXPECTED)


@pytest.mark.parametrize("case,catcher", EXPECTED, ids=[f"{c}-{k}" for c, k in EXPECTED])
def test_check(checks, case, catcher):
    c = checks[(case, catcher)]
    assert c.ok, f"{case} / {catcher}: {c.caught}"


def test_messages_name_what_is_wrong(checks):
    nq = checks[("nmos_quarter", "spec rows vout and pce_corners")].caught
    assert "vout=" in nq and re.search(r"pce_corners fails where the good cell meets it at [1-9]", nq), nq
    assert "Y" in checks[("open_gate", "PDK LVS")].caught
    assert "VOUT" in checks[("short_out_rf", "PDK LVS")].caught and "RFP" in checks[("short_out_rf", "PDK LVS")].caught
    assert "output dead" in checks[("short_out_rf", "extracted spec row vout")].caught
    swap = checks[("swap_pins", "PDK LVS")].caught
    assert "pin RFP: the layout pin on its net is labelled RFN" in swap and "pin RFN" in swap
    assert "pin RFP: no layout pin" in checks[("float_pin", "PDK LVS")].caught
    assert "W layout 5.5 vs schematic 6" in checks[("w_change", "PDK LVS")].caught
    assert "Gat.b" in checks[("poly_space", f"PDK DRC {F.POLY_RULE}")].caught


def test_poly_space_is_one_grid_step_under_the_rule_and_its_companion_at_it(checks):
    """The DRC spacing gate at its edge: the fault's GatPoly lies one grid step nearer than the deck's Gat.b
    space (DRC must name Gat.b), the companion exactly at it (DRC must pass: no violation at all)."""
    under = checks[("poly_space", f"PDK DRC {F.POLY_RULE}")].detail["planted"]
    at = checks[("poly_space_at_rule", "PDK DRC (must pass: at the rule)")]
    assert under["rule_um"] == F.drc_rule_value(F.POLY_RULE) and grid_steps_under(under) == 1, under
    assert grid_steps_under(at.detail["planted"]) == 0 and at.detail["errors"] == 0, at.caught
    assert "outside a guard ring" in checks[("no_ring", "own ring check")].caught
    nv = checks[("narrow_vout", "R+C extracted spec rows")]
    assert "vout=" in nv.caught and "C-only passes every row" in nv.caught
    st = checks[("stale_gds", "stale GDS -> rebuild -> LVS")].caught
    assert "rectifier.py is newer" in st and "rebuilt" in st and "W layout 7 vs schematic 6" in st
