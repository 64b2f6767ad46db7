"""The layout's numeric gates just past and just inside their limits, on small GDS files written here by KLayout
(no generator, no Magic): the area against each block's spec row `area`, and the common-centroid checks'
asymmetry tolerance. The DRC spacing edge (one grid step under Gat.b, and exactly at it) is a planted fault of
aver_rect.faults, run with the others (tests/test_faults.py)."""
import functools

import pytest

from aver_rect import layout as L
from limits import hold_gate

GRID_UM = 0.005                      # the manufacturing grid (the PDK DRC deck's `grid`)
DBU_UM = 0.001
ACTIV, GATPOLY, PSD, NWELL, CONT = (1, 0), (5, 0), (14, 0), (31, 0), (6, 0)


def write_gds(path, shapes):
    """A GDS of one top cell: shapes [((layer, datatype), outer box, inner box or None)] in um; an inner box cuts
    a hole (a ring)."""
    code = f"""
ly = kdb.Layout(); ly.dbu = {DBU_UM}
top = ly.create_cell("EDGE")
for (l, d), outer, inner in {shapes!r}:
    r = kdb.Region(kdb.DBox(*outer).to_itype(ly.dbu))
    if inner:
        r -= kdb.Region(kdb.DBox(*inner).to_itype(ly.dbu))
    top.shapes(ly.layer(l, d)).insert(r)
ly.write({str(path)!r})
print("RESULT " + json.dumps({{"written": {str(path)!r}}}))
"""
    L.kpy("edge-gds", code, path.with_suffix(".log"))
    return path


def blocks_with_layout():
    return sorted(p.stem for p in L.LAYOUT_DIR.glob("*.py"))


@functools.lru_cache(None)
def layout_block(name):
    return L.load_block(name)


# ---------------------------------------------------------------- area
@pytest.mark.parametrize("name", blocks_with_layout())
def test_area_just_over_and_just_under(name, tmp_path):
    """A 1 mm wide box whose height is the area row's limit (mm2 -> mm) plus / less one grid step: FAIL / PASS."""
    block = layout_block(name)
    limit = block.spec.row("area").limit
    width_um = 1000.0
    assert round(limit["max"] * 1e3 / GRID_UM, 6).is_integer()       # the limit's height lies on the grid

    def gate(mm2):
        h = round(mm2 * 1e6 / width_um / GRID_UM) * GRID_UM
        gds = write_gds(tmp_path / f"{name}_{round(h / GRID_UM)}.gds", [(ACTIV, [0, 0, width_um, h], None)])
        res = L.area(block, gds)
        assert abs(res["mm2"] - mm2) < 1e-9 and res["limit_mm2"] == limit["max"], res
        return res["ok"]
    hold_gate(f"{name} area", gate, limit, width_um * GRID_UM * 1e-6)


# ---------------------------------------------------------------- common-centroid asymmetry
N_ROW, P_ROW = dict(n=6, L=0.45), dict(n=10, L=0.4)
W_UM, PITCH_UM = 3.0, 2.0


def finger_rows(shift_um, shifted):
    """Switch rows as the generators draw them, reduced to what the centroid checks read: two NMOS rows of 6
    fingers (L 0.45) and two PMOS rows of 10 (L 0.4, in NWell), 3 um wide, mirror-symmetric; the first row of
    each kind in a closed contacted tap ring. Finger 1 of row `shifted` (0..3) moved right by shift_um."""
    shapes = []
    for i, (row, pmos, ring) in enumerate(((N_ROW, False, True), (N_ROW, False, False), (P_ROW, True, True),
                                           (P_ROW, True, False))):
        y = 12.0 * i
        span = (row["n"] - 1) * PITCH_UM
        for k in range(row["n"]):
            x = k * PITCH_UM + (shift_um if (i, k) == (shifted, 1) else 0.0)
            shapes.append((ACTIV, [x - row["L"] / 2 - 0.3, y, x + row["L"] / 2 + 0.3, y + W_UM], None))
            shapes.append((GATPOLY, [x - row["L"] / 2, y - 0.2, x + row["L"] / 2, y + W_UM + 0.2], None))
        outer = [-3.0, y - 3.0, span + 3.0, y + W_UM + 3.0]
        inner = [-2.0, y - 2.0, span + 2.0, y + W_UM + 2.0]
        if pmos:
            shapes.append((NWELL, [-4.0, y - 4.0, span + 4.0, y + W_UM + 4.0], None))
        if ring:
            shapes += [(ACTIV, outer, inner), (CONT, [-2.8, y, -2.64, y + 0.16], None)]
            if not pmos:
                shapes.append((PSD, [-3.2, y - 3.2, span + 3.2, y + W_UM + 3.2], [-1.8, y - 1.8, span + 1.8,
                                                                                   y + W_UM + 1.8]))
    return shapes


def centroid_checks():
    return [(b, c) for b in blocks_with_layout() for c in getattr(layout_block(b).gen, "CHECKS", {}) if c == "centroid"]


@pytest.mark.parametrize("name,check", centroid_checks(), ids=[f"{b}-{c}" for b, c in centroid_checks()])
def test_centroid_asymmetry_just_past_and_just_inside(name, check, tmp_path):
    """One finger of an NMOS row, then of a PMOS row, moved by one database unit more (fails) or less (passes)
    than the check's 5 nm tolerance; the symmetric rows pass."""
    code = layout_block(name).gen.CHECKS[check]

    def run(shift_um, row):
        gds = write_gds(tmp_path / f"rows_{row}_{round(shift_um / DBU_UM)}.gds", finger_rows(shift_um, row))
        return L.kpy(f"edge-{check}", code, gds.with_suffix(".check.log"), gds=gds)
    sym = run(0.0, 0)
    assert sym["ok"], sym["message"]
    for row in (0, 2):
        hold_gate(f"{name} {check} row {row}", lambda d: run(d, row)["ok"], {"max": GRID_UM}, DBU_UM)


# ---------------------------------------------------------------- matched input pairs (reference in the middle)
METAL1 = (8, 0)
M_W, M_L, M_PITCH = 2.0, 0.5, 3.0
FINGERS = ("D1", "A", "R", "B", "D2")       # dummy, input, diode-connected reference, input, dummy


def matched_groups(moves):
    """Two groups as the comparators' bias references are drawn, reduced to what the check reads: on one line a
    dummy, an input, the diode-connected reference, an input and a dummy at one pitch, the inputs' and the
    reference's gates tied on Metal1, every source / drain its own net. moves {finger: (dx, dy)} moves fingers of
    the first group (um)."""
    shapes = []
    for grp in range(2):
        y0 = 20.0 * grp
        xs = {}
        for k, f in enumerate(FINGERS):
            dx, dy = moves.get(f, (0.0, 0.0)) if grp == 0 else (0.0, 0.0)
            x, y = k * M_PITCH + dx, y0 + dy
            xs[f] = (x, y)
            shapes.append((ACTIV, [x - M_L / 2 - 0.6, y, x + M_L / 2 + 0.6, y + M_W], None))
            shapes.append((GATPOLY, [x - M_L / 2, y - 0.3, x + M_L / 2, y + M_W + 1.0], None))
            if f in ("A", "R", "B"):
                shapes.append((CONT, [x - 0.08, y + M_W + 0.6, x + 0.08, y + M_W + 0.76], None))
        (xa, _), (xr, yr), (xb, _) = xs["A"], xs["R"], xs["B"]
        shapes.append((METAL1, [xa - 0.3, y0 + M_W + 0.5, xb + 0.3, y0 + M_W + 0.86], None))
        # the reference's gate tied to its left source / drain
        shapes.append((CONT, [xr - 0.7, yr + 0.9, xr - 0.54, yr + 1.06], None))
        shapes.append((METAL1, [xr - 0.75, yr + 0.85, xr - 0.49, y0 + M_W + 0.86], None))
    return shapes


def matched_checks():
    return [(b, c) for b in blocks_with_layout() for c in getattr(layout_block(b).gen, "CHECKS", {}) if c == "matched"]


@pytest.mark.parametrize("name,check", matched_checks(), ids=[f"{b}-{c}" for b, c in matched_checks()])
def test_matched_tolerances_just_past_and_just_inside(name, check, tmp_path):
    """Each 5 nm tolerance of the check, one database unit either side: the inputs' pitch difference (an input
    and the dummy beyond it moved out), an input off the reference's line, a dummy off its place along and
    across the line."""
    code = layout_block(name).gen.CHECKS[check]

    def run(moves):
        tag = "_".join(f"{f}{round(dx / DBU_UM)}x{round(dy / DBU_UM)}" for f, (dx, dy) in moves.items()) or "sym"
        gds = write_gds(tmp_path / f"matched_{tag}.gds", matched_groups(moves))
        return L.kpy(f"edge-{check}", code, gds.with_suffix(".check.log"), gds=gds)
    sym = run({})
    assert sym["ok"] and len(sym["groups"]) == 2, sym["message"]
    for what, moves in (("pitch difference", lambda d: {"B": (d, 0.0), "D2": (d, 0.0)}),
                        ("input off the line", lambda d: {"A": (0.0, d)}),
                        ("dummy along the line", lambda d: {"D2": (d, 0.0)}),
                        ("dummy across the line", lambda d: {"D1": (0.0, d)})):
        hold_gate(f"{name} {check}: {what}", lambda d: run(moves(d))["ok"], {"max": GRID_UM}, DBU_UM)
