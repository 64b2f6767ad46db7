"""Layout sign-off of the cascade (layout/cascade.py) through the block-generic aver_rect.layout: build, PDK DRC
(full deck, density excluded by the deck's --no_density), PDK LVS (pins by name, sizes, the isolbox device
recognised), own ring check, own checks (common-centroid stage rows, isolation ring tied to VOUT), area; and the
planted layout faults of the generator's FAULTS (aver_rect.faults.run_layout_faults); C-only and R+C extraction
re-simulated beside the schematic at the typical corner, 27 C (an R+C point costs ~4 minutes of CPU; the
datasheet's sign-off runs the generator's RESIM_PLAN: typical at every temperature and the spec's extremes)."""
import functools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from aver_rect import faults as F
from aver_rect import layout as L
from aver_rect.corners import TYPICAL
from limits import grid_steps_under

BLOCK = "cascade"
_EX = ThreadPoolExecutor(2)


@functools.lru_cache(None)
def _build():
    return L.build(L.load_block(BLOCK))


@functools.lru_cache(None)
def _started():
    g = _build()["gds"]
    b = L.load_block(BLOCK)
    steps = {"drc": L.drc, "lvs": L.lvs, "ring": L.ring, "checks": L.block_checks, "area": L.area}
    pex = _EX.submit(L.pex, b, None, None, None, print, [(TYPICAL, [27.0])])
    return ({k: _EX.submit(fn, b, g) for k, fn in steps.items()},
            _EX.submit(F.run_layout_faults, BLOCK, F.OUT / "pytest_cascade", print, g, 2), pex)


@pytest.fixture(scope="module")
def res():
    return {k: f.result() for k, f in _started()[0].items()}


@pytest.fixture(scope="module")
def faults():
    checks, secs = _started()[1].result()
    print(f"\n{F.table(checks)}\n({secs} s)")
    return {(c.case, c.catcher): c for c in checks}


def test_generator_data():
    b = L.load_block(BLOCK)
    assert b.top == "cascade" and b.pins == ["RFP", "RFN", "VOUT", "VSS"]
    assert b.devices == {"sg13_hv_nmos": 26, "sg13_hv_pmos": 21, "cap_cmim": 183, "rhigh": 75, "rppd": 57}
    assert [c.name for c in b.cells] == ["cascade.spice", "rect_stage.spice", "ovlim.spice"]
    # the extracted sign-off re-simulates where the short form runs: typical 27 C and the spec's extremes
    assert b.gen.RESIM_PLAN == [(TYPICAL, [27.0])] + list(b.spec.extremes.items())
    _build()
    assert L.stale(b) == [], "a just-built GDS must not be stale"


def test_cdl_has_resistors_isolbox_and_subcells(tmp_path):
    b = L.load_block(BLOCK)
    cdl = L.make_cdl(b.cells, tmp_path / "c.cdl").read_text()
    assert ".include" not in cdl
    assert re.search(r"^DISO MID XISO_nbl VSS isolbox a=\S+p p=\S+u$", cdl, re.M)
    assert len(re.findall(r"^RR1_\d+ .* rhigh w=0.5u l=39.73u$", cdl, re.M)) == 43
    assert len(re.findall(r"^RRP_\d+ .* rppd w=0.5u l=40.085u$", cdl, re.M)) == 57
    assert re.search(r"^XS2 RFP RFN VOUT MID MID rect_stage$", cdl, re.M)


def test_drc_zero(res):
    assert res["drc"]["ok"] and res["drc"]["errors"] == 0, res["drc"]["message"]


def test_lvs_match_pins_sizes_isolbox(res):
    r = res["lvs"]
    assert r["ok"], r["message"]
    assert "PASS" in r["outcome"]
    assert {(a, b) for a, b, *_ in r["pins"] if b} == {(p, p) for p in ("RFP", "RFN", "VOUT", "VSS")}
    ext = (L.Path(r["lvsdb"]).parent / "cascade_extracted.cir").read_text()
    assert re.search(r"^D\S+ MID \S+ VSS isolbox a=", ext, re.M), "isolbox not extracted on MID / VSS"


def test_ring_and_own_checks(res):
    assert res["ring"]["ok"], res["ring"]["message"]
    assert res["ring"]["nmos_gates"] == 26 and res["ring"]["pmos_gates"] == 21
    for name in ("centroid", "vout_tie"):
        assert res["checks"][name]["ok"], res["checks"][name]["message"]


def test_area(res):
    a = res["area"]
    assert a["ok"] and a["mm2"] <= a["limit_mm2"] == 0.25, a["message"]


EXPECTED = [("s2_bulk_vout", "PDK LVS"), ("poly_space", "PDK DRC Gat.b"), ("nwell_untied", "own check vout_tie"),
            ("nwell_untied", "PDK LVS (must pass: same net)")]


def test_every_fault_has_its_catcher(faults):
    assert sorted(faults) == sorted(EXPECTED)


@pytest.mark.parametrize("case,catcher", EXPECTED, ids=[f"{c}-{k}" for c, k in EXPECTED])
def test_fault_caught(faults, case, catcher):
    c = faults[(case, catcher)]
    assert c.ok, f"{case} / {catcher}: {c.caught}"


def test_fault_messages_name_what_is_wrong(faults):
    bulk = faults[("s2_bulk_vout", "PDK LVS")].caught
    assert "S2.MN1" in bulk and "MID" in bulk
    assert "Gat.b" in faults[("poly_space", "PDK DRC Gat.b")].caught
    assert grid_steps_under(faults[("poly_space", "PDK DRC Gat.b")].detail["planted"]) == 1   # just past the rule
    assert "reaches pins none, must reach VOUT only" in faults[("nwell_untied", "own check vout_tie")].caught


@pytest.fixture(scope="module")
def pex():
    p = _started()[2].result()
    print("\n" + p["table"])
    return p


def test_extraction_c_and_rc(pex):
    x = pex["extract"]
    for k in ("c", "rc"):
        assert x[k]["stats"]["devices_ok"] and x[k]["stats_sim"]["devices_ok"], x[k]["stats"]["devices"]
    nets = x["rc"]["stats"]["nets"]
    assert set(nets) >= {"RFP", "RFN", "VOUT", "VSS", "MID"}
    for n in ("VOUT", "MID"):            # the wiring is there: tens of ohm on the rails
        assert nets[n]["r_max_ohm"] > 10


def test_rows_pass_schematic_c_and_rc_at_typical(pex):
    """Every row with a point at the typical corner, 27 C (the cascade_pce rows) passes in all three netlists;
    the system rows hold at -40/125 C only: their extracted points are the datasheet's sign-off."""
    spec = L.load_block(BLOCK).spec
    here = {r.id for r in spec.spice_rows() if r.bench == "cascade_pce"}
    rows = {r["id"]: r for r in pex["rows"]}
    assert set(rows) >= here
    for rid in here:
        for lab in ("schematic", "c", "rc"):
            assert rows[rid][lab]["passed"] and rows[rid][lab]["n_points"] > 0, (rid, lab, rows[rid][lab])
    # extracted is not the schematic again: the parasitics move the figures
    assert rows["vout_15"]["rc"]["value"] != rows["vout_15"]["schematic"]["value"]
