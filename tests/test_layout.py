"""Layout sign-off tests: GDS build, PDK DRC (0 errors), PDK LVS (match), own guard-ring check,
area limit, and the extracted netlist held against the spec. Planted faults: tests/test_faults.py."""
import pytest

from aver_rect import layout as L


LEF = L.VIEWS / "rectifier.lef"
COMMITTED_LEF = LEF.read_text() if LEF.exists() else ""


@pytest.fixture(scope="module")
def gds():
    g = L.gds()
    assert g.exists() and g.stat().st_size > 10000
    return g


def test_gds_builds(gds):
    # the committed LEF is the output of the flow: rebuilding it changes nothing
    assert LEF.read_text() == COMMITTED_LEF, "layout/views/rectifier.lef is stale: run make gds and commit it"
    assert (L.BUILD / "magic" / "rectifier_pex.spice").exists()


def test_drc_zero_errors(gds):
    res = L.drc(gds)
    assert res["errors"] == 0, f"DRC violations {res['rules']} see {res['reports']}"


def test_lvs_match(gds):
    res = L.lvs(gds)
    assert res["match"], (f"LVS mismatch: nets {res['bad_nets']} devices {res['bad_devices']} "
                          f"pins {res['bad_pins']} (lvsdb {res['lvsdb']})")


def test_ring_check_passes(gds):
    res = L.ring(gds)
    assert res["ok"], res
    assert res["nmos_gates"] == len(L.NROW) and res["pmos_gates"] == len(L.PROW)


def test_area(gds):
    res = L.area(gds)
    assert res["ok"] and res["mm2"] <= res["limit_mm2"] == 0.15, res


def test_pex_subckt(gds):
    res = L.pex()
    assert sorted(res["pins"]) == ["RFN", "RFP", "VOUT", "VSS"]
    assert res["instances"]["sg13_hv_nmos"] == len(L.NROW)
    assert res["instances"]["sg13_hv_pmos"] == len(L.PROW)


def test_extracted_rectifier_meets_the_spec_at_typical_and_extremes(gds, tmp_path):
    """The extracted netlist (parasitic C) runs the same bench, held against the same spec rows."""
    from aver_rect import engine
    from aver_rect.check import report
    from aver_rect.corners import TYPICAL, parse_corner
    pex = L.pex()
    plan = [(TYPICAL, [27.0]), (parse_corner("ss/bcs"), [125.0]), (parse_corner("ff/bcs"), [-40.0])]
    run = engine.run("rectifier", plan, run_dir=tmp_path, cell=pex["spice"], progress=lambda s: None)
    print("\n" + report(run.verdicts))
    assert len(run.results) == 15 and all(r.ok for r in run.results)
    assert run.passed, report(run.verdicts)
