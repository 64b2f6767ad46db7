"""Layout sign-off of the rectifier through the block-generic module aver_rect.layout: build, PDK DRC (full deck,
density excluded by the deck's --no_density), PDK LVS (circuits, pins by name, nets, devices and sizes, the
run's own outcome), own ring check, block checks, area, C-only and R+C extraction, and every spec row
re-simulated on the schematic, C-only and R+C netlists. Planted faults: tests/test_faults.py."""
import subprocess
import sys

import pytest

from aver_rect import layout as L
from signoff_shared import fault_checks, good_build, good_signoff

LEF = L.ROOT / "layout" / "views" / "rectifier.lef"
COMMITTED_LEF = LEF.read_text() if LEF.exists() else ""


@pytest.fixture(scope="module")
def res():
    r = good_signoff()
    print("\n" + L._summary("all", r))
    return r


def test_build_is_fresh_and_views_are_committed():
    b = good_build()
    assert b["magic_drc"] == 0
    assert L.stale("rectifier") == [], "a just-built GDS must not be stale"
    assert LEF.read_text() == COMMITTED_LEF, "layout/views/rectifier.lef is stale: run make gds and commit it"


def test_generator_data_comes_from_the_block():
    b = L.load_block("rectifier")
    assert b.top == "rectifier" and b.pins == ["RFP", "RFN", "VOUT", "VSS"]
    assert b.devices == {"sg13_hv_nmos": 6, "sg13_hv_pmos": 10, "cap_cmim": 90}
    assert str(b.cells[0]).endswith("cells/rectifier.spice")
    with pytest.raises(L.FlowError, match="no layout generator"):
        L.load_block("no_such_block")


def test_drc_zero(res):
    assert res["drc"]["ok"] and res["drc"]["errors"] == 0, res["drc"]["message"]


def test_lvs_pins_by_name_and_sizes(res):
    r = res["lvs"]
    assert r["ok"], r["message"]
    assert "PASS" in r["outcome"]
    named = {(a, b) for a, b, *_ in r["pins"] if b}
    assert named == {(p, p) for p in ("RFP", "RFN", "VOUT", "VSS")}


def test_ring_and_block_checks(res):
    assert res["ring"]["ok"], res["ring"]["message"]
    assert res["ring"]["nmos_gates"] == 6 and res["ring"]["pmos_gates"] == 10
    assert res["checks"]["centroid"]["ok"], res["checks"]["centroid"]["message"]


def test_area(res):
    assert res["area"]["ok"] and res["area"]["mm2"] <= res["area"]["limit_mm2"] == 0.15, res["area"]


def test_extraction_c_and_rc(res):
    x = res["pex"]["extract"]
    assert x["rc"]["nets_resistance"] == "6/6"
    for k in ("c", "rc"):
        assert x[k]["stats"]["devices_ok"] and x[k]["stats_sim"]["devices_ok"], x[k]["stats"]["devices"]
    nets = x["rc"]["stats"]["nets"]
    assert set(nets) >= {"RFP", "RFN", "VOUT", "VSS", "X", "Y"}
    # the wiring is really there: tens of ohm on the switch nets, and the simulated copy keeps it
    for n in ("VOUT", "VSS", "X", "Y"):
        assert nets[n]["r_max_ohm"] > 10
        assert abs(x["rc"]["stats_sim"]["nets"][n]["r_max_ohm"] - nets[n]["r_max_ohm"]) < 3


def test_every_spec_row_passes_schematic_c_and_rc_but_the_listed(res):
    """Every row on the schematic, C-only and R+C netlists: each passes on all three, except a listed miss
    (spec/unmet.yaml), which fails on all three (the layout neither causes nor hides it) and is named."""
    from aver_rect.spec import unmet_rows
    p = res["pex"]
    print("\n" + p["table"])
    assert p["ok"], p["failed"]
    spec_rows = {r.id for r in L.load_block("rectifier").spec.figures() if r.bench == "rectifier_pce"}
    assert {r["id"] for r in p["rows"]} == spec_rows
    listed = set(unmet_rows("rectifier"))
    assert set(p["listed"]) == listed & spec_rows and all(f"listed miss (spec/unmet.yaml): {rid}" in p["table"]
                                                           for rid in p["listed"])
    for r in p["rows"]:
        for lab in ("schematic", "c", "rc"):
            assert r[lab]["n_points"] > 0 and r[lab]["passed"] == (r["id"] not in listed), (r["id"], lab, r[lab])


def test_signoff_passes(res):
    assert res["ok"], res["failures"]


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "aver_rect.layout", *args], capture_output=True, text=True,
                          cwd=L.ROOT)


def test_cli_lvs_exit_codes():
    good = good_build()["gds"]
    fault_checks()          # writes the fault GDS files
    p = _cli("lvs", "--gds", good)
    assert p.returncode == 0, p.stdout + p.stderr
    for case, pin in (("swap_pins", "RFP"), ("float_pin", "RFP")):
        p = _cli("lvs", "--gds", str(L.ROOT / "build/faults/pytest" / case / f"rectifier_{case}.gds"))
        assert p.returncode != 0 and f"pin {pin}" in p.stdout, p.stdout + p.stderr


def test_resimulate_refuses_without_ngspice(monkeypatch):
    monkeypatch.setattr(L.shutil, "which", lambda name: None)
    with pytest.raises(L.FlowError, match="ngspice is not on PATH"):
        L.resimulate("rectifier", L.ROOT / "cells" / "rectifier.spice")
