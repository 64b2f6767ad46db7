"""Planted faults: every sign-off check must catch the fault planted for it, with a message naming what is
wrong, and the good layout must pass the same checks (Front-end requirements, Planted faults).

Each fault is made by a script from the good design (nothing hand-edited) into build/faults/:

    nmos_quarter  netlist: every NMOS of the cell at a quarter of its width  -> spec rows vout and PCE fail
                  (PCE where the good cell meets it: 1.0 V)
    open_gate     GDS: the Metal1 gate lead of one X-side NMOS cut                    -> LVS names nets/devices
    short_out_rf  GDS: TopMetal1 bridge from the VOUT pin pad to the RFP pin pad      -> LVS + extracted vout
    poly_space    GDS: a GatPoly rectangle one grid step (5 nm) under the deck's Gat.b space from a gate
                                                                                      -> PDK DRC Gat.b
    poly_space_at_rule  the same rectangle exactly at the Gat.b space                 -> PDK DRC passes
    no_ring       GDS: the tap rings' Activ removed                                   -> own ring check
    swap_pins     GDS: the RFP and RFN pin labels swapped                             -> LVS names RFP, RFN
    float_pin     GDS: the RFP pin label moved onto a floating pad outside the cell   -> LVS names RFP
    w_change      GDS: one X-side NMOS finger's Activ narrowed (layout only)          -> LVS names device, W
    narrow_vout   GDS: the VOUT TopMetal1 strap cut and rejoined by a min-width Metal1 meander
                                                                  -> an R+C row fails while C-only passes
    stale_gds     generator: a copy of layout/ with the NMOS finger width changed after the GDS was built
                                                          -> the step rebuilds (names the newer file), LVS W

    python -m aver_rect.faults [-j N]     # prints the table, exit 1 if a fault escapes or the good design fails
"""
from __future__ import annotations

import functools
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import layout as L
from .check import against_unmet, in_condition, report
from .corners import TYPICAL, parse_corner

OUT = L.ROOT / "build" / "faults"
BLOCK = "rectifier"
DRC_JSON = L.TECH / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
SPEC_PLAN = [(TYPICAL, [27])]        # schematic / C-only fault checks: spec rows at the typical corner, 27 C
NARROW_PLAN = [(parse_corner("ss/wcs"), [125])]   # narrow_vout: where Vout has the least margin
POLY_RULE = "Gat.b"                  # DRC category name written by the PDK deck (feol/5_8_gatpoly.drc)
XSIDE = "A"                          # generator row slot of the device with D=X, G=Y
W_CUT_UM = 0.5                       # w_change: the finger's Activ narrowed by this much (3.0 -> 2.5 um)
MEANDER = dict(width=0.16, length=1600.0, pitch=0.5)   # narrow_vout: Metal1 meander (um): about 1.1 kohm


@dataclass
class Check:
    """One fault (or the good design) held against one catcher."""
    case: str                  # "good" or the fault name
    catcher: str               # which check must react
    ok: bool = False           # good: the check passes; fault: the check caught this fault specifically
    caught: str = ""           # what the check reported (rule, pins, nets/devices, spec rows)
    detail: dict = field(default_factory=dict)
    seconds: float = 0.0


# ================================================================ generators
def gen_nmos_quarter(out=OUT, cell=L.ROOT / "cells" / "rectifier.spice"):
    """Every sg13_hv_nmos instance of the cell at a quarter of its width."""
    n = 0

    def quarter(m):
        nonlocal n
        n += 1
        return f"{m.group(1)}{float(m.group(2)) / 4:g}{m.group(3)}"
    faulty = re.sub(r"^(X\S+\s.*\bsg13_hv_nmos\b.*?\bw=)([\d.]+)(u)", quarter, Path(cell).read_text(),
                    flags=re.M | re.I)
    if n == 0:
        raise L.FlowError(f"faults: no sg13_hv_nmos instance in {cell}")
    dst = Path(out) / "nmos_quarter" / "rectifier.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(faulty)
    return dst, {"nmos_changed": n}


def _mutate(name, good, out, body, top_name="rectifier"):
    """KLayout-Python edit of the good GDS into out/<name>/<top_name>_<name>.gds; `body` sees ly, top, kdb, dbu,
    reg(layer, datatype) -> merged flat Region (layout.GDS_PRELUDE), slot_device(kind, slot) and info (dict,
    returned)."""
    dst = Path(out) / name / f"{top_name}_{name}.gds"
    dst.parent.mkdir(parents=True, exist_ok=True)
    code = f"""
info = {{}}
def slot_device(kind, slot):
    insts = sorted([i for i in top.each_inst() if kind in i.cell.name], key=lambda i: i.bbox().left)
    return insts[slot]
{body}
ly.write({str(dst)!r})
print("RESULT " + json.dumps(info))
"""
    return dst, L.kpy(f"fault-{name}", code, dst.with_suffix(".log"), gds=good)


def _xslot(gen):
    return gen.NROW.index(XSIDE)


def gen_open_gate(good, gen, out=OUT):
    """Cut the top-cell Metal1 lead from the gate of the first X-side NMOS (D=X, G=Y) up to its Y track."""
    body = f"""
m1 = ly.find_layer(8, 0)
ib = slot_device("nmos", {_xslot(gen)}).bbox()
leads = [s for s in top.shapes(m1).each() if s.bbox().left >= ib.left and s.bbox().right <= ib.right
         and s.bbox().bottom < ib.top < s.bbox().top]
if len(leads) != 1:
    raise SystemExit("expected one gate lead above the device, found %d" % len(leads))
lb = leads[0].bbox()
cut = kdb.Region(kdb.Box(lb.left, ib.top, lb.right, ib.top + (lb.top - ib.top) // 3))
reg = kdb.Region(top.shapes(m1)) - cut
top.shapes(m1).clear(); top.shapes(m1).insert(reg)
info.update(device_bbox=str(ib.to_dtype(dbu)), cut=str(cut.bbox().to_dtype(dbu)))
"""
    return _mutate("open_gate", good, out, body)


PIN_PADS = """
def pin_pads(names, metal=(126, 0), pin=(126, 25)):
    tm1, lp = ly.find_layer(*metal), ly.find_layer(*pin)
    pads = {}
    for s in top.shapes(lp).each():
        if s.is_text() and s.text_string in names:
            p = kdb.Point(s.text.x, s.text.y)
            hit = [t.bbox() for t in top.shapes(tm1).each() if t.bbox().contains(p)]
            if hit:
                pads[s.text_string] = (min(hit, key=lambda bx: bx.area()), s)
    if set(pads) != set(names):
        raise SystemExit("pin pads not found: %s" % sorted(pads))
    return pads
"""


def gen_short_out_rf(good, out=OUT, a="VOUT", b="RFP"):
    """TopMetal1 bridge from the pad under pin `a` to the pad under pin `b` (over the gap between the arrays)."""
    body = PIN_PADS + f"""
pads = pin_pads(({a!r}, {b!r}))
pa, pb = pads[{a!r}][0], pads[{b!r}][0]
bridge = kdb.Box(min(pa.left, pb.left), max(pa.bottom, pb.bottom), max(pa.right, pb.right), min(pa.top, pb.top))
if bridge.empty() or bridge.height() <= 0:
    raise SystemExit("pads do not share a row")
top.shapes(ly.find_layer(126, 0)).insert(bridge)
info.update(bridge=str(bridge.to_dtype(dbu)))
"""
    return _mutate("short_out_rf", good, out, body)


def gen_swap_pins(good, out=OUT, a="RFP", b="RFN"):
    """The texts of pin labels `a` and `b` swapped (shapes untouched)."""
    body = f"""
n = 0
for li in ly.layer_indexes():
    for s in top.shapes(li).each():
        if s.is_text() and s.text_string in ({a!r}, {b!r}):
            t = s.text
            t.string = {b!r} if s.text_string == {a!r} else {a!r}
            s.text = t
            n += 1
if n < 2:
    raise SystemExit("pin labels not found")
info.update(swapped=[{a!r}, {b!r}], labels=n)
"""
    return _mutate("swap_pins", good, out, body)


def gen_float_pin(good, out=OUT, name="RFP"):
    """The pin label `name` moved onto a new 4 x 4 um TopMetal1 pad 20 um left of the cell, touching nothing."""
    body = PIN_PADS + f"""
pad, s = pin_pads(({name!r},))[{name!r}]
bb = top.bbox()
x, y = bb.left - int(20 / dbu), bb.center().y
new = kdb.Box(x - int(2 / dbu), y - int(2 / dbu), x + int(2 / dbu), y + int(2 / dbu))
top.shapes(ly.find_layer(126, 0)).insert(new)
t = s.text; t.x, t.y = x, y; s.text = t
info.update(pad=str(new.to_dtype(dbu)))
"""
    return _mutate("float_pin", good, out, body)


def gen_w_change(good, gen, out=OUT, cut_um=W_CUT_UM):
    """One X-side NMOS finger (flattened into the top cell) with its Activ cut back by `cut_um` at the
    bottom: the drawn W shrinks, the cell netlist is unchanged."""
    body = f"""
inst = slot_device("nmos", {_xslot(gen)})
ib = inst.bbox()
inst.flatten()
act = ly.find_layer(1, 0)
A = kdb.Region(top.shapes(act))
mine = A & kdb.Region(ib)
gate = mine & reg(5, 0)
ab = mine.bbox()
cut = kdb.Region(kdb.Box(ab.left, ab.bottom, ab.right, ab.bottom + int(round({cut_um} / dbu))))
top.shapes(act).clear(); top.shapes(act).insert(A - cut)
info.update(device_bbox=str(ib.to_dtype(dbu)), w_before=gate.bbox().height() * dbu,
            w_after=((A - cut) & gate).bbox().height() * dbu)
"""
    return _mutate("w_change", good, out, body)


def gen_narrow_vout(good, out=OUT, width=MEANDER["width"], length=MEANDER["length"], pitch=MEANDER["pitch"]):
    """Cut the VOUT TopMetal1 strap (PMOS rail -> CL top plate) in the routing channel and rejoin it by a
    min-width Metal1 meander of `length` um: LVS still matches (same net), C-only extraction sees a short,
    R+C sees the meander's resistance (Metal1 ~0.11-0.135 ohm/sq)."""
    body = f"""
tm1 = ly.find_layer(126, 0)
# the strap: the tallest top-cell TopMetal1 box 2 um wide
straps = [s for s in top.shapes(tm1).each() if s.is_box() and s.box.width() == int(round(2.0 / dbu))]
strap = max(straps, key=lambda s: s.box.height()).box
# cut in the channel below the caps: from 6 um above the strap's bottom (clear of the PMOS ring)
# to 6 um below its top (clear of the cap array)
y1, y2 = strap.bottom + int(6 / dbu), strap.top - int(6 / dbu)
if y2 - y1 < int(4 / dbu):
    raise SystemExit("strap too short to cut")
cut = kdb.Region(kdb.Box(strap.left, y1, strap.right, y2))
reg = kdb.Region(top.shapes(tm1)) - cut
top.shapes(tm1).clear(); top.shapes(tm1).insert(reg)
x = strap.center().x
def um(v): return int(round(v / dbu))
# via stacks Metal1 -> TopMetal1 at both cut ends (same pads as the generator's stacks)
def stack(xc, yc):
    for (l, d), s in (((8, 0), 0.26), ((10, 0), 0.26), ((30, 0), 0.26), ((50, 0), 0.26), ((67, 0), 0.6),
                      ((126, 0), 1.0), ((19, 0), 0.2), ((29, 0), 0.2), ((49, 0), 0.2), ((66, 0), 0.5),
                      ((125, 0), 0.5)):
        top.shapes(ly.layer(l, d)).insert(kdb.Box(xc - um(s), yc - um(s), xc + um(s), yc + um(s)))
ya, yb = y1 - um(1.0), y2 + um(1.0)
stack(x, ya); stack(x, yb)
# Metal1 meander from (x, ya) to (x, yb): an even number of horizontal runs [x - run, x] stacked at `pitch`,
# joined alternately at the far and the near end, so that it leaves at the near end of the last run
w, p = um({width}), um({pitch})
n_runs = (int((yb - ya - um(1.2)) // p) // 2) * 2
if n_runs < 2:
    raise SystemExit("no room for the meander")
run = um({length}) // n_runs
x_far = x - run
m1 = ly.layer(8, 0)
ys = [ya + um(0.6) + i * p for i in range(n_runs)]
for i, y in enumerate(ys):
    top.shapes(m1).insert(kdb.Box(x_far, y, x, y + w))
    if i + 1 < n_runs:
        xj = x_far if i % 2 == 0 else x - w
        top.shapes(m1).insert(kdb.Box(xj, y, xj + w, ys[i + 1] + w))
top.shapes(m1).insert(kdb.Box(x - w, ya, x, ys[0] + w))
top.shapes(m1).insert(kdb.Box(x - w, ys[-1], x, yb))
info.update(strap=str(strap.to_dtype(dbu)), cut=[y1 * dbu, y2 * dbu], runs=n_runs, run_um=run * dbu,
            length_um=n_runs * run * dbu, squares=n_runs * run / w)
"""
    return _mutate("narrow_vout", good, out, body)


def drc_rule_value(rule=POLY_RULE):
    """The rule's value from the PDK deck's own table (Gat.b -> drc_rules['Gat_b'])."""
    rules = json.loads(DRC_JSON.read_text()).get("drc_rules", {})
    key = rule.replace(".", "_")
    if key in rules:
        return float(rules[key])
    raise L.FlowError(f"faults: rule {rule} not in {DRC_JSON}")


def gen_poly_space(good, out=OUT, top_name="rectifier", under=1, name="poly_space"):
    """A GatPoly rectangle (field poly, off Activ) beyond the end of an existing gate, `under` grid steps nearer
    than the Gat.b space: one step under the rule (the fault DRC must catch), or 0 (exactly at the rule: DRC must
    pass)."""
    space, width_min, grid = drc_rule_value(POLY_RULE), drc_rule_value("Gat.a"), drc_rule_value("grid")
    body = f"""
gat, act = reg(5, 0), reg(1, 0)
g = int(round({grid} / dbu))
gap = int(round({space} / dbu / g)) * g - {int(under)} * g     # the rule on the manufacturing grid, less `under` steps
h = int(round({width_min} * 2 / dbu / g)) * g         # twice the minimum width
done = None
for p in sorted(gat.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
    b = p.bbox()
    for y1, y2 in ((b.bottom - gap - h, b.bottom - gap), (b.top + gap, b.top + gap + h)):
        rr = kdb.Region(kdb.Box(b.left, y1, b.right, y2))
        # off Activ (no new device), and no other poly nearer than the rule except the chosen gate
        if (rr.sized(int({space} / dbu)) & act).is_empty() and \\
           (rr.sized(int({space} / dbu)) & (gat - kdb.Region(p))).is_empty():
            done = (b, kdb.Box(b.left, y1, b.right, y2)); break
    if done: break
if not done:
    raise SystemExit("no free place beside a gate")
top.shapes(ly.layer(5, 0)).insert(done[1])
info.update(gate=str(done[0].to_dtype(dbu)), added=str(done[1].to_dtype(dbu)), gap_um=gap * dbu, rule_um={space},
            grid_um={grid})
"""
    return _mutate(name, good, out, body, top_name)


def gen_no_ring(good, out=OUT):
    """The tap rings' Activ (every Activ polygon with a hole) removed."""
    body = """
li = ly.find_layer(1, 0)
act = kdb.Region(top.begin_shapes_rec(li)).merged()
keep = kdb.Region()
n = 0
for p in act.each():
    if p.holes() > 0: n += 1
    else: keep.insert(p)
top.flatten(True)
top.shapes(li).clear()
top.shapes(li).insert(keep)
info.update(removed=n)
"""
    return _mutate("no_ring", good, out, body)


def gen_stale(out=OUT, block=BLOCK, w_new=3.5):
    """A copy of layout/ whose GDS is built, then the generator's NMOS finger width edited (file newer than
    the GDS). Returns (block object on the copy, what changed)."""
    root = Path(out) / "stale_gds"
    if root.exists():
        shutil.rmtree(root)
    shutil.copytree(L.LAYOUT_DIR, root / "layout", ignore=shutil.ignore_patterns("__pycache__", "views"))
    b = L.load_block(block, root / "layout", root / "build")
    L.build(b)
    gen = root / "layout" / f"{block}.py"
    text = gen.read_text()
    new, n = re.subn(r'^(NMOS = dict\(gen="[^"]+", w=)([\d.]+)', rf"\g<1>{w_new}", text, flags=re.M)
    if n != 1:
        raise L.FlowError(f"faults: NMOS width not found in {gen}")
    gen.write_text(new)
    t = b.gds.stat().st_mtime + 2
    os.utime(gen, (t, t))
    return L.load_block(block, root / "layout", root / "build"), {"generator": str(gen), "w_um": w_new}


# ================================================================ checks
def _spec(cell, run_dir, plan=SPEC_PLAN, block=BLOCK):
    verdicts, results, _ = L.resimulate(block, cell, run_dir, plan=plan)
    verdicts = [v for v in verdicts if v.n_points]      # rows the (short) plan does not reach are not judged
    failed = [v.row.id for v in verdicts if not v.passed]
    sim_fail = [r.error for r in results if not r.ok]
    return failed, sim_fail, verdicts, results


def _failing_points(spec, results, row):
    """{(corner, point id): value} of the measured points of `row` that fail its limit."""
    return {(r.corner, r.point.id): r.values[row.measure] for r in results
            if r.ok and in_condition(spec, row, r) and not row.passes(r.values[row.measure])}


def _fmt_rows(verdicts, ids):
    return ", ".join(f"{v.row.id}={v.value:.4g} {v.row.unit} {v.where}" if v.value is not None
                     else f"{v.row.id}=no result" for v in verdicts if v.row.id in ids)


def spec_good(cell, run_dir, case="good", what="spec rows (tt 27 °C)"):
    """Every row passes but the listed misses of spec/unmet.yaml (which fail as listed, and are named)."""
    failed, sim_fail, verdicts, _ = _spec(cell, run_dir)
    hidden, _ = against_unmet(BLOCK, verdicts)
    listed = [r for r in failed if r not in hidden]
    ok = not hidden and not sim_fail and bool(verdicts)
    caught = ("all rows pass" + (f" but the listed misses: {_fmt_rows(verdicts, listed)}" if listed else "")
              if ok else f"FAILED rows {hidden} {sim_fail[:1]}")
    return Check(case, what, ok, caught, {"report": report(verdicts), "listed": listed})


def spec_fault(cell, run_dir, must_fail, case, what, plan=SPEC_PLAN, reference=None):
    """Caught only if every row in must_fail fails on a real measured value, or because the bench's own check
    named the output dead (a shorted output has no figure to measure); any other failed simulation is not a catch.
    With `reference` (the good cell), a row counts only where it fails at a point at which the reference meets
    it: a row the good cell already fails somewhere (a listed miss) catches nothing there."""
    failed, sim_fail, verdicts, results = _spec(cell, run_dir, plan)
    measured = {v.row.id for v in verdicts if v.value is not None and not v.failures}
    dead = bool(sim_fail) and all(e.startswith("output dead") for e in sim_fail)
    new = {}
    if reference is not None:
        _, ref_fail, _, ref_results = _spec(reference, Path(run_dir) / "reference", plan)
        if ref_fail:
            return Check(case, what, False, f"the reference cell's simulation failed: {ref_fail[:1]}")
        spec = L.load_block(BLOCK).spec
        for rid in must_fail:
            row = spec.row(rid)
            ref = _failing_points(spec, ref_results, row)
            new[rid] = {k: v for k, v in _failing_points(spec, results, row).items() if k not in ref}
    ok = all(r in failed and (r in measured or dead) and (reference is None or new[r]) for r in must_fail) \
        and (dead or not sim_fail)
    caught = f"rows failing: {_fmt_rows(verdicts, failed)}" if failed else "nothing failed"
    for rid, pts in new.items():
        caught += f"; {rid} fails where the good cell meets it at {len(pts)} point(s)" + (
            f", e.g. {next(iter(pts))[0]} {next(iter(pts))[1]}: {next(iter(pts.values())):.4g}" if pts else "")
    if dead:
        caught += f"; every point named by the bench: {sim_fail[0]}"
    elif sim_fail:
        caught += f"; simulation failures {sim_fail[:1]} (not a catch)"
    return Check(case, what, ok, caught, {"report": report(verdicts), "failed_rows": failed,
                                          "verdicts": verdicts})


def rc_row_fault(gds, run_dir, must_fail=("vout",), case="narrow_vout"):
    """Caught when the R+C-extracted netlist fails the rows while the C-only one of the same GDS passes them:
    the failure is the wiring resistance, seen only by the R+C extraction."""
    xc = L.extract(BLOCK, gds, "c", Path(run_dir) / "pex_c")
    xrc = L.extract(BLOCK, gds, "rc", Path(run_dir) / "pex_rc")
    c = spec_fault(xc["sim_netlist"], Path(run_dir) / "c", must_fail, case, "C-only", NARROW_PLAN)
    rc = spec_fault(xrc["sim_netlist"], Path(run_dir) / "rc", must_fail, case, "R+C", NARROW_PLAN)
    c_hidden, _ = against_unmet(BLOCK, c.detail["verdicts"])
    c_pass = not c_hidden and not set(must_fail) & set(c.detail["failed_rows"])
    vout = {k: next((v for v in x.detail["verdicts"] if v.row.id == must_fail[0]), None) for k, x in
            (("c", c), ("rc", rc))}
    listed = sorted(set(c.detail["failed_rows"]) - set(c_hidden))
    caught = (f"R+C {rc.caught}; C-only " + ("passes every row" + (f" but the listed misses {listed}" if listed else "")
                                             if c_pass else c.caught)
              + (f" ({must_fail[0]} {vout['c'].value:.4g} -> {vout['rc'].value:.4g})"
                 if vout["c"] and vout["rc"] and vout["c"].value is not None and vout["rc"].value is not None else ""))
    nets = xrc["stats"]["nets"].get("VOUT", {})
    return Check(case, "R+C extracted spec rows", rc.ok and c_pass, caught,
                 {"rc_failed": rc.detail["failed_rows"], "c_failed": c.detail["failed_rows"],
                  "vout_r_max_ohm": nets.get("r_max_ohm"), "rc_report": rc.detail["report"],
                  "c_report": c.detail["report"]})


def lvs_check(gds, run_dir, case, names=(), device=None, must_pass=False, block=BLOCK):
    """Good (or a fault LVS must not flag, must_pass): LVS passes. Fault: LVS fails and its problems name each
    of `names` (pins / nets) and match `device` (e.g. 'W layout 5.5 vs schematic 6')."""
    r = L.lvs(block, gds, run_dir=run_dir)
    if case == "good" or must_pass:
        return Check(case, "PDK LVS" + (" (must pass: same net)" if must_pass else ""), r["ok"], r["message"], r)
    text = " | ".join(r["problems"])
    named = all(re.search(rf"\b{re.escape(n)}\b", text) for n in names)
    dev_ok = device is None or re.search(device, text) is not None
    return Check(case, "PDK LVS", not r["ok"] and named and dev_ok, text or "LVS passed", r)


def drc_check(gds, run_dir, case, rule=None, block=BLOCK, must_pass=False, planted=None):
    """Good (or an edge DRC must not flag, must_pass): no violation at all. Fault: `rule` among the violations.
    planted: what the generator drew ({gap_um, rule_um}), named in the message."""
    r = L.drc(block, gds, run_dir=run_dir)
    drawn = f" (drawn: space {planted['gap_um']:g} um, {rule} {planted['rule_um']:g} um)" if planted else ""
    detail = dict(r, planted=planted)
    if case == "good" or must_pass:
        return Check(case, "PDK DRC" + (" (must pass: at the rule)" if must_pass else ""), r["ok"],
                     r["message"] + drawn, detail)
    return Check(case, f"PDK DRC {rule}", r["rules"].get(rule, 0) > 0, r["message"] + drawn, detail)


def ring_check(gds, case):
    r = L.ring(BLOCK, gds)
    ok = r["ok"] if case == "good" else (not r["ok"] and bool(r["outside"]))
    return Check(case, "own ring check", ok, r["message"], r)


def block_check(gds, case="good"):
    r = L.block_checks(BLOCK, gds)
    return Check(case, "block checks", all(c["ok"] for c in r.values()) and bool(r),
                 "; ".join(f"{n}: {c['message']}" for n, c in r.items()), r)


def stale_check(out=OUT):
    """The generator copy changed after its GDS was built: stale() names the generator, the LVS step (no
    --gds) rebuilds the GDS first and then fails on the new width."""
    b, info = gen_stale(out)
    before = b.gds.stat().st_mtime
    why = L.stale(b)
    r = L.lvs(b)
    rebuilt = b.gds.stat().st_mtime > before
    text = " | ".join(r["problems"])
    ok = (any(Path(info["generator"]).name in w for w in why) and rebuilt and not r["ok"]
          and re.search(r"\bW layout [\d.]+ vs schematic 6\b", text) is not None)
    caught = f"stale: {why[0] if why else 'not detected'}; {'rebuilt' if rebuilt else 'NOT rebuilt'}; LVS: {text or 'match'}"
    return Check("stale_gds", "stale GDS -> rebuild -> LVS", ok, caught, {"stale": why, "lvs": r, **info})


# ================================================================ runner
def _safe(fn, case, catcher, *args, **kw):
    """A crash of a check is never a catch: it becomes a failed row naming the error."""
    t0 = time.time()
    try:
        c = fn(*args, **kw)
    except Exception as e:      # noqa: BLE001 - report, never pass
        c = Check(case, catcher, False, f"CHECK CRASHED: {type(e).__name__}: {e}")
    c.seconds = round(time.time() - t0, 1)
    return c


ORDER = ["good", "nmos_quarter", "open_gate", "short_out_rf", "poly_space", "poly_space_at_rule", "no_ring",
         "swap_pins", "float_pin", "w_change", "narrow_vout", "stale_gds"]


def run(out=OUT, n_jobs=4, progress=print, good=None, good_checks=True):
    """Generate every fault from the good design (the block's own GDS, rebuilt if stale, unless `good` is given)
    and run every catcher on it; with good_checks the good design's checks run in the same pool (the tests
    take the good design's verdicts from the sign-off instead). Returns (checks, seconds)."""
    t0 = time.time()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    block = L.load_block(BLOCK)
    good = Path(good or L.ensure_gds(block, progress=progress))
    gen = block.gen
    cell_q, _ = gen_nmos_quarter(out)
    with ThreadPoolExecutor(n_jobs) as ex:
        futs = {k: ex.submit(f, good, *a, out=out) for k, f, a in (
            ("open_gate", gen_open_gate, (gen,)), ("short_out_rf", gen_short_out_rf, ()),
            ("poly_space", gen_poly_space, ()),
            ("poly_space_at_rule", functools.partial(gen_poly_space, under=0, name="poly_space_at_rule"), ()),
            ("no_ring", gen_no_ring, ()), ("swap_pins", gen_swap_pins, ()),
            ("float_pin", gen_float_pin, ()), ("w_change", gen_w_change, (gen,)),
            ("narrow_vout", gen_narrow_vout, ()))}
        g = {k: f.result()[0] for k, f in futs.items()}
        drawn = {k: f.result()[1] for k, f in futs.items()}
    progress(f"faults generated ({time.time() - t0:.0f} s)")
    x_short = L.extract(BLOCK, g["short_out_rf"], "c", out / "short_out_rf" / "pex_c")["sim_netlist"]
    jobs = [  # (case, catcher, fn, args, kw)
        ("good", "PDK DRC", drc_check, (good, out / "good" / "drc", "good"), {}),
        ("poly_space", f"PDK DRC {POLY_RULE}", drc_check, (g["poly_space"], out / "poly_space" / "drc", "poly_space"),
         {"rule": POLY_RULE, "planted": drawn["poly_space"]}),
        ("poly_space_at_rule", "PDK DRC (must pass: at the rule)", drc_check,
         (g["poly_space_at_rule"], out / "poly_space_at_rule" / "drc", "poly_space_at_rule"),
         {"rule": POLY_RULE, "must_pass": True, "planted": drawn["poly_space_at_rule"]}),
        ("good", "PDK LVS", lvs_check, (good, out / "good" / "lvs", "good"), {}),
        ("open_gate", "PDK LVS", lvs_check, (g["open_gate"], out / "open_gate" / "lvs", "open_gate"),
         {"names": ("Y",), "device": r"device \S+ \(sg13_hv_nmos\)"}),
        ("short_out_rf", "PDK LVS", lvs_check, (g["short_out_rf"], out / "short_out_rf" / "lvs", "short_out_rf"),
         {"names": ("VOUT", "RFP")}),
        ("swap_pins", "PDK LVS", lvs_check, (g["swap_pins"], out / "swap_pins" / "lvs", "swap_pins"),
         {"names": ("RFP", "RFN"), "device": r"pin RFP: the layout pin on its net is labelled RFN"}),
        ("float_pin", "PDK LVS", lvs_check, (g["float_pin"], out / "float_pin" / "lvs", "float_pin"),
         {"names": ("RFP",), "device": r"pin RFP: no layout pin on its net"}),
        ("w_change", "PDK LVS", lvs_check, (g["w_change"], out / "w_change" / "lvs", "w_change"),
         {"device": r"device MN\d \(sg13_hv_nmos\).*W layout 5\.5 vs schematic 6"}),
        ("narrow_vout", "PDK LVS (must pass: same net)", lvs_check,
         (g["narrow_vout"], out / "narrow_vout" / "lvs", "narrow_vout"), {"must_pass": True}),
        ("good", "own ring check", ring_check, (good, "good"), {}),
        ("no_ring", "own ring check", ring_check, (g["no_ring"], "no_ring"), {}),
        ("good", "block checks", block_check, (good,), {}),
        ("stale_gds", "stale GDS -> rebuild -> LVS", stale_check, (out,), {}),
        ("good", "spec rows (tt 27 °C)", spec_good, (L.load_block(BLOCK).cells[0], out / "good" / "spec"), {}),
        ("nmos_quarter", "spec rows vout and pce_corners", spec_fault,
         (cell_q, out / "nmos_quarter" / "spec", ["vout", "pce_corners"], "nmos_quarter",
          "spec rows vout and pce_corners"), {"reference": L.load_block(BLOCK).cells[0]}),
        ("short_out_rf", "extracted spec row vout", spec_fault,
         (x_short, out / "short_out_rf" / "spec", ["vout"], "short_out_rf", "extracted spec row vout"), {}),
        ("narrow_vout", "R+C extracted spec rows", rc_row_fault, (g["narrow_vout"], out / "narrow_vout"), {}),
    ]
    if not good_checks:
        jobs = [j for j in jobs if j[0] != "good"]
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:    # the tool slots bound the processes
        futs = [ex.submit(_safe, fn, case, catcher, *args, **kw) for case, catcher, fn, args, kw in jobs]
        checks = [f.result() for f in futs]
    checks.sort(key=lambda c: ORDER.index(c.case))
    secs = round(time.time() - t0, 1)
    (out / "faults.json").write_text(json.dumps(
        [dict(case=c.case, catcher=c.catcher, ok=c.ok, caught=c.caught, seconds=c.seconds) for c in checks], indent=1))
    return checks, secs


def table(checks):
    rows = [("fault", "expected catcher", "what was caught", "result")]
    rows += [(c.case, c.catcher, c.caught, "PASS" if c.ok else "FAIL") for c in checks]
    w = [max(len(r[i]) for r in rows) for i in range(3)]
    lines = [" | ".join(r[i].ljust(w[i]) if i < 3 else r[i] for i in range(4)) for r in rows]
    lines.insert(1, "-+-".join("-" * n for n in w + [6]))
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    n_jobs = int(argv[argv.index("-j") + 1]) if "-j" in argv else 4
    try:
        checks, secs = run(n_jobs=n_jobs)
        # the layout faults every other block's generator declares (FAULTS)
        for block in sorted(p.stem for p in L.LAYOUT_DIR.glob("*.py")):
            if block == BLOCK or not getattr(L.load_block(block).gen, "FAULTS", None):
                continue
            more, s = run_layout_faults(block, n_jobs=n_jobs)
            checks, secs = checks + more, secs + s
    except L.FlowError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    print(table(checks))
    bad = [c for c in checks if not c.ok]
    print(f"\n{len(checks) - len(bad)}/{len(checks)} checks as expected in {secs} s"
          + ("" if not bad else f"; FAILING: {', '.join(f'{c.case}/{c.catcher}' for c in bad)}"))
    return 1 if bad else 0



# ================================================================ cell faults of any block (spec rows)
def gen_cell_edit(block, name, file, pattern, repl, out=OUT):
    """A copy of the block's cell netlists (the cell and every file it includes, same folder layout) into
    out/<block>_<name>/, with `pattern` -> `repl` applied to cells/<file> (regex, multiline). Returns (top cell
    path, number of lines changed); no match raises (a fault that plants nothing is no fault)."""
    from .engine import load_block
    spec_cell = L.ROOT / load_block(block).spec.cell
    dst = Path(out) / f"{block}_{name}"
    shutil.rmtree(dst, ignore_errors=True)
    dst.mkdir(parents=True)
    for f in spec_cell.parent.glob("*.spice"):
        shutil.copy(f, dst / f.name)
    text = (dst / file).read_text()
    new, n = re.subn(pattern, repl, text, flags=re.M)
    if n == 0:
        raise L.FlowError(f"faults: pattern {pattern!r} matches nothing in cells/{file}")
    (dst / file).write_text(new)
    return dst / spec_cell.name, n


# ================================================================ layout faults of any block (generator's FAULTS)
def block_check_fault(gds, case, check, block):
    """Caught when the block's own check `check` fails on the fault GDS (its message says why)."""
    r = L.block_checks(block, gds)
    c = r.get(check)
    if c is None:
        raise L.FlowError(f"faults: block {block} has no check {check!r} (checks: {sorted(r)})")
    return Check(case, f"own check {check}", not c["ok"], c["message"], c)


def run_layout_faults(block, out=None, progress=print, good=None, n_jobs=4):
    """The layout faults a block's generator declares in FAULTS, each made from the good GDS (the block's own,
    rebuilt if stale, unless `good` is given) and held against its catchers:

        FAULTS = {name: {"edit": KLayout-Python body for _mutate | "poly_space" (the generic DRC fault),
                         "catchers": [("lvs", {"names": [...], "device": regex}), ("lvs_pass", {}),
                                      ("drc", {"rule": "Gat.b"}), ("check", {"check": "vout_tie"})]}}

    "lvs_pass": the PDK LVS must still match (the fault is invisible to it: the reason for an own check).
    Returns (checks, seconds); a crash of a catcher is a failed row, never a catch."""
    t0 = time.time()
    b = L.load_block(block)
    out = Path(out or OUT / block)
    out.mkdir(parents=True, exist_ok=True)
    good = Path(good or L.ensure_gds(b, progress=progress))
    faults = getattr(b.gen, "FAULTS", {})
    gds, drawn = {}, {}
    for name, f in faults.items():
        if f["edit"] == "poly_space":
            gds[name], drawn[name] = gen_poly_space(good, out, b.top)
        else:
            gds[name] = _mutate(name, good, out, f["edit"], b.top)[0]
    progress(f"{block}: {len(gds)} layout faults generated ({time.time() - t0:.0f} s)")
    jobs = []
    for name, f in faults.items():
        for kind, kw in f["catchers"]:
            rd = out / name / kind
            if kind == "lvs":
                jobs.append((name, "PDK LVS", lvs_check, (gds[name], rd, name), {**kw, "block": block}))
            elif kind == "lvs_pass":
                jobs.append((name, "PDK LVS (must pass: invisible to it)", lvs_check, (gds[name], rd, name),
                             {"must_pass": True, "block": block}))
            elif kind == "drc":
                jobs.append((name, f"PDK DRC {kw['rule']}", drc_check, (gds[name], rd, name),
                             {"rule": kw["rule"], "block": block, "planted": drawn.get(name)}))
            elif kind == "check":
                jobs.append((name, f"own check {kw['check']}", block_check_fault, (gds[name], name, kw["check"],
                                                                                 block), {}))
            else:
                raise L.FlowError(f"faults: unknown catcher {kind!r} for {block}/{name}")
    with ThreadPoolExecutor(max_workers=max(1, min(n_jobs, len(jobs)))) as ex:   # tool slots bound processes
        futs = [ex.submit(_safe, fn, case, catcher, *args, **kw) for case, catcher, fn, args, kw in jobs]
        checks = [f.result() for f in futs]
    secs = round(time.time() - t0, 1)
    (out / "faults.json").write_text(json.dumps(
        [dict(case=c.case, catcher=c.catcher, ok=c.ok, caught=c.caught, seconds=c.seconds) for c in checks], indent=1))
    return checks, secs


if __name__ == "__main__":
    sys.exit(main())
