"""The block's pins, declared once in its spec (`pins:`), held against every user that binds them by position or
names them: each cell's .subckt line, every bench's (and the model bench's) instance of a block cell, the
generator's port order, the LEF, the rectifier's symbol and its Verilog-A model. No tool runs here; the LVS side
(the kit's `lvs` refusing a cell whose ports moved, or whose fingers differ) is tests/test_lvs_ports.py."""
import dataclasses
import re
import shutil

import pytest

from aver_rect import ROOT
from aver_rect import layout as L
from aver_rect.cells import read_subckts
from aver_rect.spec import SpecError, blocks, load_spec, spec_path

SPECS = {b: load_spec(spec_path(b)) for b in blocks()}
LAYOUT_BLOCKS = sorted(p.stem for p in (ROOT / "layout").glob("*.py"))
GROUND = {"0": "VSS", "GND": "VSS"}          # a bench's ground node is the cell's VSS pin


def _cell_ports():
    out = {}
    for f in sorted((ROOT / "cells").glob("*.spice")):
        out.update({name: pins for name, (pins, _) in read_subckts(f).items()})
    return out


def test_every_block_declares_its_pins_and_every_cell_lists_them_in_order():
    ports = _cell_ports()
    assert set(SPECS) == {"cascade", "hybrid", "rectifier", "stimulator"}
    for b, spec in SPECS.items():
        assert b in spec.pins, b
        for cell, want in spec.pins.items():
            assert cell.lower() in ports, f"{b}: no .subckt {cell} in cells/"
            assert L.port_order(cell, ports[cell.lower()], want) == [], (b, cell)


def _instances():
    """(file, line, block cell, nodes) of every instance of a block's cell in the bench and model templates: the
    template's own cell ({{ cell_name }}, named by the file's block prefix), its _core, or a block named outright."""
    declared = {c.lower(): c for s in SPECS.values() for c in s.pins}
    out = []
    for f in sorted([*(ROOT / "benches").glob("*.j2"), *(ROOT / "models").glob("*.j2")]):
        block = f.stem.lstrip("_").split("_")[0]
        for n, line in enumerate(f.read_text().splitlines(), 1):
            m = re.match(r"^(X\S*)\s+(.*?)\s*(\{\{\s*cell_name\s*\}\}(_core)?|\S+)\s*$", line)
            if not m or "=" in line:
                continue
            cell = (block + (m.group(4) or "")) if m.group(3).startswith("{{") else m.group(3)
            if cell.lower() in declared:
                out.append((f.relative_to(ROOT), n, declared[cell.lower()], m.group(2).split()))
    return out


def _pins_of(cell):
    return next(s.pins[cell] for s in SPECS.values() if cell in s.pins)


def _bind_problems(cell, nodes):
    """A bench binds a cell by position: as many nodes as pins, and a node that carries a pin's name (its ground
    0 for VSS) sits at that pin's place (a node may tie other pins too, as the stimulator's benches tie PHC to
    vdd; node names that are no pin's, as the hybrid's reference cell RP RN VR, are not judged)."""
    pins = _pins_of(cell)
    if len(nodes) != len(pins):
        return [f"{len(nodes)} nodes for the {len(pins)} pins {pins}"]
    canon = [GROUND.get(x.upper(), x.upper()) for x in nodes]
    return [f"pin {p} is bound to {nodes[i]} (place {i + 1}), its own node {p} at place {canon.index(p.upper()) + 1}"
            for i, p in enumerate(pins) if p.upper() in canon and canon[i] != p.upper()]


def test_every_bench_binds_the_declared_pins_in_order():
    inst = _instances()
    # every block's own bench instance is found (and the hybrid's core and its plain reference cell)
    assert {c for _, _, c, _ in inst} == {"rectifier", "cascade", "hybrid_core", "stimulator"}
    assert len(inst) >= 9, inst
    bad = [f"{f}:{n}: {cell}: {p}" for f, n, cell, nodes in inst for p in _bind_problems(cell, nodes)]
    assert not bad, "\n".join(bad)


def test_bind_check_catches_a_swapped_bench_line():
    assert _bind_problems("rectifier", "RFP RFN 0 VOUT".split()) == [
        "pin VOUT is bound to 0 (place 3), its own node VOUT at place 4",
        "pin VSS is bound to VOUT (place 4), its own node VSS at place 3"]
    assert _bind_problems("hybrid_core", "RFP RFN VOUT 0".split()) == ["4 nodes for the 5 pins "
                                                                      "['RFP', 'RFN', 'VOUT', 'VSS', 'VA']"]
    # a tie of one pin to another's net is no swap
    assert _bind_problems("stimulator", "vdd 0 iref b0 b1 b2 b3 vdd 0 0 0 ela elb".split()) == []


@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_layout_port_order_and_lef_pins_are_the_declared_ones(block):
    b = L.load_block(block)
    want = b.spec.pins[b.top]
    assert list(b.gen.PINS) == want, "the generator's port order (Magic port index: LEF, extraction)"
    lef = re.findall(r"^\s*PIN\s+(\S+)", b.lef.read_text(), re.M)
    assert set(lef) == set(want), f"{b.lef}: pins {lef}"
    if b.extract_cell != b.top:
        assert list(b.gen.CORE_PINS) == b.spec.pins[b.extract_cell]


def test_rectifier_symbol_and_model_bind_the_declared_order():
    want = SPECS["rectifier"].pins["rectifier"]
    sym = (ROOT / "layout" / "views" / "rectifier.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", sym, re.M) == want, "symbol pin order (@pinlist)"
    va = (ROOT / "models" / "rectifier.va").read_text()
    ports = re.search(r"^module\s+rectifier_va\s*\(([^)]*)\)", va, re.M).group(1)
    assert [p.strip() for p in ports.split(",")] == want, "Verilog-A module port order"
    cell = (ROOT / "models" / "rectifier_cell.spice.j2").read_text()
    assert re.search(r"^\.subckt rectifier (.*)$", cell, re.M).group(1).split() == want
    assert re.search(r"^NRECT (.*) rectva$", cell, re.M).group(1).split() == want


def test_port_order_names_the_ports_that_moved():
    assert L.port_order("rectifier", ["RFP", "RFN", "VOUT", "VSS"], ["RFP", "RFN", "VOUT", "VSS"]) == []
    assert L.port_order("rectifier", ["rfp", "rfn", "vout", "vss"], ["RFP", "RFN", "VOUT", "VSS"]) == []
    (msg,) = L.port_order("rectifier", ["RFP", "RFN", "VSS", "VOUT"], ["RFP", "RFN", "VOUT", "VSS"])
    assert "VOUT and VSS moved" in msg and "VOUT is port 4 of the cell, pin 3 of the block" in msg
    (msg,) = L.port_order("hybrid_core", ["RFP", "RFN", "VOUT", "VSS"], ["RFP", "RFN", "VOUT", "VSS", "VA"])
    assert "no port VA" in msg
    (msg,) = L.port_order("cascade", ["RFP", "RFN", "VOUT", "VSS", "MID"], ["RFP", "RFN", "VOUT", "VSS"])
    assert "MID not among the block's pins" in msg


def _damaged_block(tmp_path, block, cell_file, old, new):
    b = L.load_block(block)
    cells = []
    for c in b.cells:
        shutil.copy(c, tmp_path / c.name)
        cells.append(tmp_path / c.name)
    p = tmp_path / cell_file
    text = p.read_text()
    assert old in text
    p.write_text(text.replace(old, new))
    return dataclasses.replace(b, cells=cells)


@pytest.mark.parametrize("block,cell_file,old,new,moved", [
    ("rectifier", "rectifier.spice", ".subckt rectifier RFP RFN VOUT VSS", ".subckt rectifier RFP RFN VSS VOUT",
     "VOUT and VSS moved"),
    ("cascade", "cascade.spice", ".subckt cascade RFP RFN VOUT VSS", ".subckt cascade RFN RFP VOUT VSS",
     "RFP and RFN moved"),
    # the top ties VA to VOUT, so the flat PDK LVS cannot see these two swapped; the bench's ammeter sits between
    ("hybrid", "hybrid_core.spice", ".subckt hybrid_core RFP RFN VOUT VSS VA",
     ".subckt hybrid_core RFP RFN VA VSS VOUT", "VOUT and VA moved"),
])
def test_lvs_port_check_of_every_layout_block(tmp_path, block, cell_file, old, new, moved):
    good = L.load_block(block)
    assert L.port_problems(good) == []
    (msg,) = L.port_problems(_damaged_block(tmp_path, block, cell_file, old, new))
    assert moved in msg and msg.startswith("port order: .subckt"), msg


def test_schematic_fingers_by_the_names_the_lvs_gives(tmp_path):
    def fingers(block):
        b = L.load_block(block)
        return L.mos_fingers(L.make_cdl(b.cells, tmp_path / f"{block}.cdl"), b.top)
    assert fingers("rectifier") == {"MN1": (2, 6.0), "MN2": (2, 6.0), "MP1": (4, 12.0), "MP2": (4, 12.0)}
    casc = fingers("cascade")
    assert casc["S1.MN1"] == (2, 6.0) and casc["S2.MP2"] == (4, 12.0) and casc["LIM.MS"] == (12, 60.0)
    hyb = fingers("hybrid")
    assert hyb["C.DP1.OPS"] == (3, 6.0) and hyb["C.MP1"] == (4, 12.0) and hyb["C.MO.M1"] == (1, 0.6)


def test_finger_check_names_the_device_and_both_counts():
    fingers = {"MP1": (3, 12.0), "MN1": (2, 6.0)}
    res = {"fingers": [["$3", "MP1", "sg13_hv_pmos", 4, 12.0, 12.0], ["$1", "MN1", "sg13_hv_nmos", 2, 6.0, 6.0]]}
    (msg,) = L.finger_problems(res, fingers)
    assert msg.startswith("device MP1 (sg13_hv_pmos) vs layout $3: fingers (ng) layout 4 vs schematic 3"), msg
    assert "W per finger layout 3 vs schematic 4 um" in msg
    # parallel schematic devices the deck combined: fingers = W / W per finger
    assert L.finger_problems({"fingers": [["$1", "MN1", "sg13_hv_nmos", 4, 12.0, 12.0]]}, fingers) == []
    # a device the netlists do not hold is a failure, never a skipped check
    (msg,) = L.finger_problems({"fingers": [["$9", "MX", "sg13_hv_nmos", 1, 1.0, 1.0]]}, fingers)
    assert "MX" in msg and "cannot be read" in msg


@pytest.mark.parametrize("old,new,message", [
    ("pins: [RFP, RFN, VOUT, VSS]\n", "", r"top level' is missing 'pins'"),
    ("pins: [RFP, RFN, VOUT, VSS]", "pins: [RFP, RFN, VOUT, RFP]", r":\d+: pins: rectifier: port\(s\) \['RFP'\] "
                                                                 r"listed more than once"),
    ("pins: [RFP, RFN, VOUT, VSS]", "pins: RFP RFN VOUT VSS", r":\d+: pins: must be the cell's port names in order"),
    ("pins: [RFP, RFN, VOUT, VSS]", "pins: [RFP, RFN, 3, VSS]", r":\d+: pins: rectifier: must be a non-empty list"),
    ("pins: [RFP, RFN, VOUT, VSS]", "pins: {rect: [RFP, RFN, VOUT, VSS]}",
     r":\d+: pins: names no ports of the block's own cell 'rectifier'"),
])
def test_bad_pins_field_is_one_clear_error(tmp_path, old, new, message):
    text = spec_path("rectifier").read_text()
    assert old in text
    p = tmp_path / "rectifier.yaml"
    p.write_text(text.replace(old, new))
    with pytest.raises(SpecError, match=message) as e:
        load_spec(p)
    assert str(p) in str(e.value)
