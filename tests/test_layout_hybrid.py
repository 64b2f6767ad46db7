"""Layout sign-off of the hybrid rectifier (layout/hybrid.py) through the block-generic aver_rect.layout: build, PDK
DRC (full deck, density excluded by the deck's --no_density), PDK LVS (pins by name, every device and its size,
the rhigh segments combined by the deck), own ring check, own checks (common-centroid switch rows, comparator
inputs matched to their bias reference), area against the spec row; the planted layout faults of the generator's
FAULTS (aver_rect.faults.run_layout_faults), each caught by its own check; C-only and R+C extraction with the
generator's device counts. No extracted re-simulation here (an active-mode R+C point costs minutes of CPU): the
datasheet's sign-off runs the generator's RESIM_PLAN."""
import functools
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from aver_rect import faults as F
from aver_rect import layout as L
from aver_rect.corners import TYPICAL
from limits import grid_steps_under

BLOCK = "hybrid"
_EX = ThreadPoolExecutor(2)
NETS = ("DN1", "DN2", "EP1", "EP2", "GN1", "GN2", "GP1", "GP2", "X", "Y", "VOUT", "VSS")
COMPARATOR_OUT = ("DN1", "DN2", "EP1", "EP2")


@functools.lru_cache(None)
def _build():
    return L.build(L.load_block(BLOCK))


@functools.lru_cache(None)
def _started():
    g = _build()["gds"]
    b = L.load_block(BLOCK)
    steps = {"drc": L.drc, "lvs": L.lvs, "ring": L.ring, "checks": L.block_checks, "area": L.area}
    return ({k: _EX.submit(fn, b, g) for k, fn in steps.items()},
            _EX.submit(F.run_layout_faults, BLOCK, F.OUT / "pytest_hybrid", print, g, 2),
            _EX.submit(L.extract_both, b, g))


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
    assert b.top == "hybrid" and b.pins == ["RFP", "RFN", "VOUT", "VSS"]
    # the core is drawn as its own cell with VA a pin of it, and extracted alone (VA apart from VOUT)
    assert b.extract_cell == "hybrid_core" and b.pins_of("hybrid_core") == ["RFP", "RFN", "VOUT", "VSS", "VA"]
    # every device of the cells drawn: 4 + 2 dummies NMOS switch fingers, 8 + 2 PMOS, the auxiliary devices
    # (drvp's 6 um pair as 3 fingers each), 2 + 2 dummies beside the comparator references; 3 x 30 + 7 MIM plates;
    # the rhigh resistors as 48 + 8 + 16 + 82 + 78 segments
    assert b.devices == {"sg13_hv_nmos": 52, "sg13_hv_pmos": 70, "cap_cmim": 97, "rhigh": 232}
    assert [c.name for c in b.cells] == ["hybrid.spice", "hybrid_core.spice", "hybrid_bias.spice", "hybrid_cmpn.spice",
                                         "hybrid_cmpp.spice", "hybrid_drvn.spice", "hybrid_drvp.spice",
                                         "hybrid_mode.spice", "hybrid_pump.spice"]
    # the extracted sign-off re-simulates where the short form runs: typical 27 C and the spec's extremes
    assert b.gen.RESIM_PLAN == [(TYPICAL, [27.0])] + list(b.spec.extremes.items())
    # each resistor is equal segments of its netlist length
    for name, n in b.gen.RSEG.items():
        r, n2, seg = b.gen._seg_len(name)
        assert n2 == n and abs(seg * n - r[4]) < 1e-6
    _build()
    assert L.stale(b) == [], "a just-built GDS must not be stale"


def test_cdl_keeps_cells_and_single_resistors(tmp_path):
    b = L.load_block(BLOCK)
    cdl = L.make_cdl(b.cells, tmp_path / "h.cdl").read_text()
    assert ".include" not in cdl
    assert re.search(r"^XC RFP RFN VOUT VSS VOUT hybrid_core$", cdl, re.M)
    # the netlist keeps its single resistors: the PDK LVS combines the drawn series segments
    assert re.search(r"^RRB VBP RBL VSS rhigh w=0.5u l=930u$", cdl, re.M)
    assert re.search(r"^RR2 S VSS VSS rhigh w=0.5u l=1640u$", cdl, re.M)


def test_drc_zero(res):
    assert res["drc"]["ok"] and res["drc"]["errors"] == 0, res["drc"]["message"]


def test_lvs_match_pins_and_sizes(res):
    r = res["lvs"]
    assert r["ok"], r["message"]
    assert "PASS" in r["outcome"]
    assert {(a, b) for a, b, *_ in r["pins"] if b} == {(p, p) for p in ("RFP", "RFN", "VOUT", "VSS")}
    # the internal net labels sit on the sub-cell nets they name (XC's, flattened by the LVS)
    named = {a: n for a, b, s, n, _ in r["pins"] if b is None}
    assert set(named) == set(L.load_block(BLOCK).gen.LABELS) >= {"X", "Y", "GN1", "DN1", "EP2", "VBN", "VBP"}
    pairs = {a: b for a, b, _ in r["nets"]}
    assert all(pairs[a] == f"C.{a}" for a in named), {a: pairs[a] for a in named}


def test_ring_and_own_checks(res):
    assert res["ring"]["ok"], res["ring"]["message"]
    assert res["ring"]["nmos_gates"] == 52 and res["ring"]["pmos_gates"] == 70
    for name in ("centroid", "matched"):
        assert res["checks"][name]["ok"], res["checks"][name]["message"]
    rows = res["checks"]["centroid"]["rows"]
    assert sorted(r["gates"] for r in rows) == [6, 10] and all(r["asymmetry_um"] == 0 for r in rows)
    groups = res["checks"]["matched"]["groups"]
    assert sorted((g["W"], g["L"]) for g in groups) == [(0.5, 0.4), (0.5, 0.45)]


def test_area(res):
    a = res["area"]
    print(f"\narea {a['message']}")
    assert a["ok"] and a["mm2"] <= a["limit_mm2"] == 0.15, a["message"]


EXPECTED = [("gn1_open", "PDK LVS"), ("va_untied", "PDK LVS"), ("poly_space", "PDK DRC Gat.b"),
            ("switch_moved", "own check centroid"), ("input_moved", "own check matched")]


def test_every_fault_has_its_catcher(faults):
    assert sorted(faults) == sorted(EXPECTED)


@pytest.mark.parametrize("case,catcher", EXPECTED, ids=[f"{c}-{k}" for c, k in EXPECTED])
def test_fault_caught(faults, case, catcher):
    c = faults[(case, catcher)]
    assert c.ok, f"{case} / {catcher}: {c.caught}"


def test_fault_messages_name_what_is_wrong(faults):
    assert "C.GN1" in faults[("gn1_open", "PDK LVS")].caught
    assert "pin VOUT: no layout pin on its net" in faults[("va_untied", "PDK LVS")].caught
    assert "Gat.b" in faults[("poly_space", "PDK DRC Gat.b")].caught
    assert grid_steps_under(faults[("poly_space", "PDK DRC Gat.b")].detail["planted"]) == 1   # just past the rule
    moved = faults[("switch_moved", "own check centroid")].caught
    assert "not mirror-symmetric: gate x pattern off by 0.200 um" in moved
    assert "not common-centroid" in faults[("input_moved", "own check matched")].caught


@pytest.fixture(scope="module")
def extracted():
    return _started()[2].result()


def test_extraction_c_and_rc(extracted):
    x = extracted
    assert x["ok"], x["message"]
    for k in ("c", "rc"):
        assert x[k]["stats"]["devices"] == L.load_block(BLOCK).devices
        assert x[k]["stats_sim"]["devices_ok"], x[k]["stats_sim"]["devices"]
    nets = x["rc"]["stats"]["nets"]
    print("\n" + "\n".join(f"net {n:<5} R max {nets[n]['r_max_ohm']:8.2f} ohm ({nets[n]['r_elements']} R)  "
                           f"C {nets[n]['c_fF']:8.2f} fF" for n in NETS))
    assert set(nets) >= set(NETS)
    for n in NETS:                       # the wiring is there: every named net has resistance
        assert nets[n]["r_elements"] > 0 and nets[n]["r_max_ohm"] > 1, (n, nets[n])
    # the comparator outputs on their own Metal5 trees: a few fF of wiring (the cells assume ~4 fF in all; the
    # schematic loses 8 points of PCE at 2.0 V, tt 27 C, with 2 fF more on each)
    cnets = x["c"]["stats"]["nets"]
    for n in COMPARATOR_OUT:
        assert 0 < cnets[n]["c_fF"] < 5.0, (n, cnets[n])


def test_extracted_core_keeps_va_apart(extracted):
    """The extracted netlist is the core with VA its own net and port (wired to the auxiliary circuits only) and
    the top's tie appended from the cell netlist: the bench's ammeter between VOUT and VA reads the auxiliary
    current after extraction as it does on the schematic."""
    b = L.load_block(BLOCK)
    for k in ("c", "rc"):
        text = open(extracted[k]["sim_netlist"]).read()
        assert re.search(r"^\.subckt hybrid_core RFP RFN VOUT VSS VA$", text, re.M), k
        assert text.rstrip().endswith(b.top_wrapper())
        nodes = [[x for x in ln.split()[1:] if "=" not in x][:-1] for ln in text.splitlines() if ln.startswith("X")]
        on_va = [n for n in nodes if "VA" in map(L._net, n)]           # R+C: VA.t8 is a node of net VA
        on_vout = [n for n in nodes if "VOUT" in map(L._net, n)]
        # the auxiliary PMOS sources / n-wells and the pump's reference are on VA; the switches' on VOUT
        assert len(on_va) > 30 and len(on_vout) >= 10, (k, len(on_va), len(on_vout))
    assert extracted["rc"]["stats"]["nets"]["VA"]["r_elements"] > 0


def test_extracted_core_through_the_bench(extracted, tmp_path):
    """One passive point (tt 27 C, A = 1.5 V) of the C-only netlist through the hybrid's bench: it simulates, and
    the auxiliary current is read from VA (not a vacuous zero: with VA cut from the core's devices it reads 0).
    Whether the extracted cell meets the rows is the sign-off's re-simulation (docs/datasheet_hybrid.md)."""
    from aver_rect import engine
    blk = engine.load_block(BLOCK)
    p = engine.make_point(blk, "hybrid_pce", dict(amplitude_V=1.5, temp=27.0))
    r = engine.run_deck_points(blk, "hybrid_pce", TYPICAL, [p], tmp_path, extracted["c"]["sim_netlist"], "pexc")[0]
    assert r.ok, r.error
    print(f"\nextracted C-only, 1.5 V tt 27 C: PCE {r.values['pce']:.2f} % (plain {r.values['pce_plain']:.2f} %), "
          f"aux {r.values['iaux_uA']:.3f} uA, mode {r.values['mode']:.2f}")
    assert 0.05 < r.values["iaux_uA"] < 2.0 and r.values["mode"] < 0.05
