"""Layout generator of the hybrid rectifier (cells/hybrid.spice and its sub-cells): Python writing Magic Tcl, for
this block only.

The plain cell's bridge (three 40 pF cap_cmim arrays, the common-centroid switch rows with dummies on the rail) and,
in a band below the arrays, every device of hybrid_core's auxiliary circuits: rows of unit devices, each row in its
guard ring, the comparator input devices side by side with their bias reference (D MI1 MB1 MI2 D, D MIP1 MB3 MIP2
D), the long rhigh resistors as equal series segments of the PDK KLayout PCell, the small MIM plates. Routing:
aver_rect.magic.Tiers (Metal3 lanes beside the rings, one Metal4 column per net; the comparator outputs on Metal5
alone, their wiring capacitance slows the switches' turn-off). Floorplan and traps: layout/README.md, section
"Hybrid".

The device list is read from the cell netlists (flattened here; the layout draws every device of them once), so a
device added to a cell without a place in the floorplan stops the build.

Two cells, as the netlist: `hybrid_core` holds every device with the auxiliary supply VA on its own wiring (a pin of
the core, as in cells/hybrid_core.spice), and the top `hybrid` holds the core and the one Metal4 jumper that ties
VA to VOUT (cells/hybrid.spice). The sign-off extracts the core (EXTRACT_CELL), so that the extracted netlist keeps
VA apart and the bench's ammeter reads the auxiliary current after extraction as before it.

Interface read by the sign-off (aver_rect.layout): TOP, CELLS, DEVICES, PINS, draw(work), CHECKS, FAULTS,
RESIM_PLAN, EXTRACT_CELL.
"""
import re
from pathlib import Path

from aver_rect import magic
from aver_rect.corners import TYPICAL, parse_corner
from aver_rect.magic import FlowError

TOP = "hybrid"
EXTRACT_CELL = "hybrid_core"
CELLS = ["cells/hybrid.spice", "cells/hybrid_core.spice", "cells/hybrid_bias.spice", "cells/hybrid_cmpn.spice",
         "cells/hybrid_cmpp.spice", "cells/hybrid_drvn.spice", "cells/hybrid_drvp.spice", "cells/hybrid_mode.spice",
         "cells/hybrid_pump.spice"]
PINS = ("RFP", "RFN", "VOUT", "VSS")
# Extracted re-simulation: the typical corner at 27 C and the spec's extremes (spec/hybrid.yaml corners.extremes;
# tests/test_layout_hybrid.py holds the two equal): an active-mode point costs 45-70 s CPU on the schematic
RESIM_PLAN = [(TYPICAL, [27.0]), (parse_corner("ss/bcs"), [125.0]), (parse_corner("ff/wcs"), [-40.0]),
              (parse_corner("tt/wcs/bcs"), [125.0])]

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- devices
FINGER = dict(nf=1, m=1, guard=0, topc=1, botc=0, full_metal=1, viagate=0, conn_gates=0)
GEN = {"n": "sg13g2::sg13_hv_nmos", "p": "sg13g2::sg13_hv_pmos"}


def key(kind, w, l):
    """Probe / unit key of a finger: kind, w and l in 10 nm (a Magic cell name)."""
    return f"{kind}{round(w * 100)}x{round(l * 100)}"


def _num(v):
    m = re.match(r"([-+\d.eE]+)([a-zA-Z]*)", v)
    return float(m.group(1)) * {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "": 1}[m.group(2).lower()[:1]]


def flatten():
    """Every device of hybrid_core (VA its own net: the top cell ties it to VOUT), hierarchical names (XDN1.XI1N)
    and nets (sub-cell internals prefixed by their instance: XDN1.N1). Returns {"pins": the core's, "mos": [...],
    "cap": [...], "res": [...]}: mos (name, kind, d, g, s, b, w_um, l_um, ng), cap (name, top, bottom, w_um, m),
    res (name, a, b, w_um, l_um)."""
    subs = {}
    for c in CELLS:
        cur = None
        for line in (ROOT / c).read_text().splitlines():
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            if tok[0].lower() == ".subckt":
                cur = subs[tok[1]] = {"pins": tok[2:], "body": []}
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None and not tok[0].startswith("."):
                cur["body"].append(tok)
    out = {"mos": [], "cap": [], "res": []}

    def walk(cell, prefix, nets):
        sub = subs[cell]
        m = dict(zip(sub["pins"], nets))

        def net(n):
            return m.get(n, prefix + n)
        for tok in sub["body"]:
            p = {k.lower(): v for k, v in (x.split("=") for x in tok if "=" in x)}
            nodes = [x for x in tok[1:] if "=" not in x]
            model = nodes.pop()
            name = prefix + tok[0]
            if model in subs:
                walk(model, name + ".", [net(n) for n in nodes])
            elif "mos" in model:
                out["mos"].append((name, "n" if "nmos" in model else "p", *map(net, nodes),
                                   round(_num(p["w"]) * 1e6, 4), round(_num(p["l"]) * 1e6, 4), int(p.get("ng", 1))))
            elif model == "cap_cmim":
                out["cap"].append((name, net(nodes[0]), net(nodes[1]), round(_num(p["w"]) * 1e6, 4),
                                   int(p.get("m", 1))))
            elif model == "rhigh":
                out["res"].append((name, net(nodes[0]), net(nodes[1]), round(_num(p["w"]) * 1e6, 4),
                                   round(_num(p["l"]) * 1e6, 4)))
            else:
                raise FlowError(f"hybrid layout: no drawing for {model} ({name})")
    out["pins"] = subs[EXTRACT_CELL]["pins"]            # the core's pins (VA among them), its nets at the top
    walk(EXTRACT_CELL, "", out["pins"])
    return out


NET = flatten()
MOS_DEV = {d[0]: d for d in NET["mos"]}
CORE_PINS = tuple(NET["pins"])

# ---------------------------------------------------------------- floorplan (device names of the flat netlist)
DUMMY = "DUMMY"
# main switch rows, as the rectifier's: A = switch of X (MN1 / MP1), B = of Y, D = dummy on the rail
NROW = "DABBAD"
PROW = "DABBAABBAD"
ROWS = {  # tier -> items, left to right: ("ring", kind, ring net, [device or (DUMMY, key)]) | ("res",) | ("caps",)
    "T1": [("ring", "p", "VA", ["XBI.XMB4", "XBI.XDP1", "XBI.XMPD", "XBI.XR1P", "XBI.XR2P", "XBI.XR3P"]),
           ("ring", "n", "VSS", ["XBI.XMEN", "XBI.XDN1", "XBI.XMND", "XBI.XR1N", "XBI.XR2N", "XBI.XR3N"]),
           ("ring", "n", "VSS", ["XTN1", "XTP1", "XTN2", "XTP2"]),
           ("main", "n", "VSS", NROW),
           ("main", "p", "VOUT", PROW),
           ("ring", "p", "VOUT", ["XSN1", "XSP1", "XSN2", "XSP2"]),
           ("ring", "n", "VSS", ["XMO.XIAN", "XMO.XIBN", "XMO.XM1"]),
           ("ring", "p", "VA", ["XMO.XMH", "XMO.XIAP", "XMO.XIBP"])],
    # each comparator output (DN1 DN2 EP1 EP2, ~4 fF) kept short: its load and the driver's first inverter beside
    # the input device, the input devices between their dummies beside the bias reference; the drivers' later
    # stages in rings of their own further out
    "T2": [("ring", "n", "VSS", ["XDN1.XONE", "XDN1.XONS", "XDN1.XI2N"]),
           ("ring", "p", "VA", ["XDN1.XOPE", "XDN1.XOPS", "XDN1.XI2P", "XCN1.XMDIS", "XCN1.XML", "XDN1.XI1P"]),
           ("ring", "n", "VSS", ["XDN1.XI1N", (DUMMY, key("n", 0.5, 0.45)), "XCN1.XMI", "XBI.XMB1", "XCN2.XMI",
                                 (DUMMY, key("n", 0.5, 0.45)), "XDN2.XI1N"]),
           ("ring", "p", "VA", ["XDN2.XI1P", "XCN2.XML", "XCN2.XMDIS", "XDN2.XI2P", "XDN2.XOPS", "XDN2.XOPE"]),
           ("ring", "n", "VSS", ["XDN2.XI2N", "XDN2.XONS", "XDN2.XONE"]),
           ("ring", "p", "VA", ["XDP1.XOPE", "XDP1.XOPS", "XDP1.XI2P"]),
           ("ring", "n", "VSS", ["XDP1.XONE", "XDP1.XONS", "XDP1.XI2N", "XCP1.XMDIS", "XCP1.XMLN", "XDP1.XI1N"]),
           ("ring", "p", "VA", ["XDP1.XI1P", (DUMMY, key("p", 0.5, 0.4)), "XCP1.XMIP", "XBI.XMB3", "XCP2.XMIP",
                                  (DUMMY, key("p", 0.5, 0.4)), "XDP2.XI1P"]),
           ("ring", "n", "VSS", ["XDP2.XI1N", "XCP2.XMLN", "XCP2.XMDIS", "XDP2.XI2N", "XDP2.XONS", "XDP2.XONE"]),
           ("ring", "p", "VA", ["XDP2.XI2P", "XDP2.XOPS", "XDP2.XOPE"])],
    "T3": [("res",),
           ("caps",),
           ("ring", "n", "VSS", ["XPU.XN1P", "XPU.XN1Q", "XPU.XN2P", "XPU.XN2Q", "XPU.XCL1", "XPU.XCA3", "XPU.XKGN",
                                 "XPU.XPEN"]),
           ("ring", "p", "XPU.V1", ["XPU.XP1P", "XPU.XP1Q"]),
           ("ring", "p", "XPU.VH", ["XPU.XP2P", "XPU.XP2Q", "XPU.XCA1", "XPU.XKGP", "XPU.XKIL", "XPU.XHP1",
                                    "XPU.XHQ1", "XPU.XHP2", "XPU.XHQ2", "XPU.XPEP"]),
           ("ring", "p", "XPU.CA1", ["XPU.XCA2"]),
           ("ring", "p", "XPU.CM", ["XPU.XCL2"])],
}
TIER_ORDER = ["T3", "T2", "T1"]          # bottom to top; the cap arrays above T1

# long rhigh resistors: equal series segments of the PDK PCell (w = 0.5 um), total length = the netlist's l;
# an even count keeps both ends of a chain at the bottom. The PDK LVS combines the series segments.
RSEG = {"XBI.XRB": 48, "XMO.XR1A": 8, "XMO.XR1B": 16, "XMO.XR2": 82, "XMO.XRL": 78}
RW = 0.5
RPITCH = 0.75
CAP = magic.CapArray()     # each 40 pF cap: 5 x 6 plates of 29.8 um, as in the plain cell
CAP_GAP = 6.0


def _units(item):
    """[(probe key, drain, gate, source)] of a ring item; checks that the ring net is every device's bulk."""
    _, kind, ring_net, devs = item
    out = []
    for dev in devs:
        if isinstance(dev, tuple):
            out.append((dev[1], ring_net, ring_net, ring_net))
            continue
        name, k, d, g, s, b, w, l, ng = MOS_DEV[dev]
        if k != kind or b != ring_net:
            raise FlowError(f"hybrid layout: {name} ({k}, bulk {b}) placed in a {kind} ring on {ring_net}")
        out += [(key(k, round(w / ng, 4), l), d, g, s)] * ng     # the netlist's fingers (the LVS compares ng)
    return out


def _main_units(kind, row):
    """The switch row: A = X's switch (MN1 / MP1), B = Y's (MN2 / MP2), D = dummy on the rail."""
    rail = "VSS" if kind == "n" else "VOUT"
    a, b = ("XMN1", "XMN2") if kind == "n" else ("XMP1", "XMP2")
    out = []
    for c in row:
        if c == "D":
            w, l = MOS_DEV[a][6] / MOS_DEV[a][8], MOS_DEV[a][7]
            out.append((key(kind, w, l), rail, rail, rail))
        else:
            name, k, d, g, s, bulk, w, l, ng = MOS_DEV[a if c == "A" else b]
            out.append((key(k, w / ng, l), d, g, s))
    return out


def _placed():
    """{device: fingers drawn} over the floorplan; every MOS of the netlist exactly once."""
    got = {}
    for items in ROWS.values():
        for it in items:
            if it[0] == "ring":
                for dev in it[3]:
                    if not isinstance(dev, tuple):
                        got[dev] = got.get(dev, 0) + 1
            elif it[0] == "main":
                for c in it[3]:
                    if c != "D":
                        n = {"n": ("XMN1", "XMN2"), "p": ("XMP1", "XMP2")}[it[1]]["AB".index(c)]
                        got[n] = got.get(n, 0) + 1
    want = {d[0] for d in NET["mos"]}
    main = {"XMN1", "XMN2", "XMP1", "XMP2"}
    bad = sorted(n for n in want - main if got.get(n) != 1) + sorted(set(got) - want)
    bad += [n for n in main if got.get(n) != MOS_DEV[n][8]]
    if bad:
        raise FlowError(f"hybrid layout: devices not placed exactly once: {bad}")
    return got


def _all_units():
    """Every unit finger drawn (dummies included), after checking that each netlist device has its place."""
    _placed()
    units = []
    for items in ROWS.values():
        for it in items:
            if it[0] == "ring":
                units += _units(it)
            elif it[0] == "main":
                units += _main_units(it[1], it[3])
    return units


_UNITS = _all_units()
DEVICES = {"sg13_hv_nmos": sum(u[0][0] == "n" for u in _UNITS), "sg13_hv_pmos": sum(u[0][0] == "p" for u in _UNITS),
           "cap_cmim": 3 * CAP.nx * CAP.ny + sum(c[4] for c in NET["cap"] if c[3] < 20),
           "rhigh": sum(RSEG.values())}
MOS = {}
for _u in _UNITS:
    _k = _u[0]
    MOS[_k] = (GEN[_k[0]], int(_k[1:].split("x")[0]) / 100, int(_k.split("x")[1]) / 100)


def _seg_len(name):
    r = next(r for r in NET["res"] if r[0] == name)
    n = RSEG[name]
    L = round(r[4] / n, 4)
    if abs(L * n - r[4]) > 1e-6 or abs(L * 200 - round(L * 200)) > 1e-6:
        raise FlowError(f"{name}: l={r[4]} um is not {n} equal segments on the 5 nm grid")
    return r, n, L


def draw(work):
    geo = magic.probe(work, {k: (g, dict(w=w, l=l, **FINGER)) for k, (g, w, l) in MOS.items()})
    cells = {}
    for name in RSEG:
        r, n, L = _seg_len(name)
        tag = name.split(".")[1]
        cells[f"{tag}SEG"] = ("rhigh", {"w": f"{RW}u", "l": f"{L}u", "b": 0})
        cells[f"{tag}COV"] = magic.res_cover("rhigh", n, L, RPITCH)
    gds, pc = magic.pcells(work, cells)
    t = magic.Tcl()
    t.read_cells(gds)
    t(f"load {EXTRACT_CELL}")
    W = 3 * CAP.width + 2 * CAP_GAP
    tiers = magic.Tiers(geo, MOS, FINGER)
    mains = {}
    for tname in TIER_ORDER:
        items = []
        for i, it in enumerate(ROWS[tname]):
            if it[0] == "ring":
                items.append(tiers.ring_item(it[1], it[2], _units(it), f"{tname}R{i}_"))
            elif it[0] == "main":
                items.append(tiers.ring_item(it[1], it[2], _main_units(it[1], it[3]), f"M{it[1].upper()}"))
                mains[it[1]] = items[-1]
            elif it[0] == "res":
                chains = []
                for name in RSEG:
                    r, n, L = _seg_len(name)
                    tag = name.split(".")[1]
                    chains.append((tag, f"{tag}SEG", f"{tag}COV", n, r[1], r[2]))
                items.append(tiers.res_item(chains, pc, RPITCH, RW))
            elif it[0] == "caps":
                items.append(tiers.cap_item([(c[0].replace(".", "_"), c[3], c[1], c[2]) for c in NET["cap"]
                                             if c[3] < 20]))
        tiers.add(items)
    # the switch rows' columns: X left of the NMOS row, Y right of the PMOS row, VSS / VOUT over their rows, all
    # up to the channel under the cap arrays. The switch tier is placed so that the gap between its two rows is
    # under CL's centre; the other tiers are centred.
    items1 = tiers.tiers[-1]
    total = sum(i["w"] for i in items1) + magic.RING_GAP * (len(items1) - 1)
    x0 = magic.Tiers.xplace(items1, 0.0)
    iN = items1.index(mains["n"])
    centre1 = round(W / 2 - (x0[iN] - x0[0] + mains["n"]["w"] + magic.RING_GAP / 2) + total / 2, 2)
    xs1 = magic.Tiers.xplace(items1, centre1)
    xN1, xP1 = xs1[iN], xs1[items1.index(mains["p"])]
    colx = {"X": round(xN1 - 2.25, 2), "Y": round(xP1 + mains["p"]["w"] + 2.25, 2),
            "VSS": round(xN1 + mains["n"]["w"] / 2, 2), "VOUT": round(xP1 + mains["p"]["w"] / 2, 2)}
    colx["VA"] = round(colx["VOUT"] + magic.COL_PITCH, 2)       # beside VOUT: the top cell's jumper joins them
    ytop = tiers.draw(t, 0.0, [W / 2] * (len(TIER_ORDER) - 1) + [centre1],
                      fixed={n: (x, None) for n, x in colx.items()}, direct=("DN1", "DN2", "EP1", "EP2"))
    ych = ytop + 2.0
    colx = {net: tiers.cols[net][0] for net in colx}    # where the tiers put them (VA: the free x nearest VOUT)
    for net, x in colx.items():                  # the fixed columns up to the channel
        t.vwire("m4", x, tiers.cols[net][1] - 0.3, ych + 0.3, 0.3)
    ycap = ych + 3.0
    cl = magic.cap_array(t, "CL", CAP, W / 2 - CAP.width / 2, ycap)
    ccp = magic.cap_array(t, "CCP", CAP, cl[0] - CAP_GAP - CAP.width, ycap)
    ccn = magic.cap_array(t, "CCN", CAP, cl[2] + CAP_GAP, ycap)
    # X / Y: Metal5 along the channel to under CCP / CCN, up onto their bottom plates
    for net, x_to in (("X", ccp[2] - 15.0), ("Y", ccn[0] + 15.0)):
        x = colx[net]
        t.via(x, ych, 4, 5)
        t.hwire("m5", min(x, x_to) - 1.0, max(x, x_to) + 1.0, ych, 2.0)
        t.vwire("m5", x_to, ych, ycap + 2.0, 2.0)
    # VSS: Metal5 up onto CL's bottom plate; VOUT: TopMetal1 onto CL's top plate
    t.via(colx["VSS"], ych, 4, 5)
    t.vwire("m5", colx["VSS"], ych - 1.0, ycap + 2.0, 2.0)
    t.via(colx["VOUT"], ych, 4, 6)
    t.vwire("m6", colx["VOUT"], ych - 1.0, ycap + CAP.tm1_in + 3.0, 2.0)
    # the core's pins (VA: a port on its own column, no patch: the VOUT column is one pitch away)
    cy = ycap + CAP.m5 / 2
    pins = {"RFP": ("metal6", ccp[0] + CAP.m5 / 2, cy), "RFN": ("metal6", ccn[0] + CAP.m5 / 2, cy),
            "VOUT": ("metal6", cl[0] + CAP.m5 / 2, cy), "VSS": ("metal5", colx["VSS"], ych)}
    for name, (layer, x, y) in pins.items():
        t.pin(name, layer, x, y)
    t.box(colx["VA"] - 0.1, ych - 1.1, colx["VA"] + 0.1, ych - 0.9)
    t("label VA c metal4")
    t("port make")
    for net in LABELS:
        if net in tiers.cols:
            x, y1, y2 = tiers.cols[net]
            t.net_label(net, "metal4", x, (y1 + y2) / 2)
        elif net in tiers.direct:
            x, y, yc = tiers.direct[net][0]
            t.net_label(net, "metal5", x, yc)
    t.port_order(CORE_PINS)
    # the top: the core, VA tied to VOUT by a Metal4 jumper between their columns in the channel, the pins
    t(f"load {TOP}")
    t.instance(EXTRACT_CELL, "C", 0.0, 0.0)
    t.hwire("m4", colx["VOUT"], colx["VA"], ych, 0.3)
    for name, (layer, x, y) in pins.items():
        t.pin(name, layer, x, y)
    t.port_order(PINS)
    return t


# internal nets named in the layout (LVS, extraction per net)
LABELS = ("X", "Y", "GN1", "GN2", "GP1", "GP2", "DN1", "DN2", "EP1", "EP2", "VBN", "VBP", "ENA", "ENAB", "EN2", "EN2B",
          "PEN")


# ---------------------------------------------------------------- own checks
# (a) The switch rows are common-centroid, as the rectifier's: a closed tap ring holding only 3 um fingers is a
# switch row (the 3 um fingers are theirs alone: hybrid_drvp's 6 um output pair is 3 fingers of 2 um); exactly
# one NMOS row of 6 (L 0.45) and one PMOS row of 10 (L 0.4), each mirror-symmetric about its centre.
CENTROID = r"""
act, gat, psd, nw, cont = reg(1, 0), reg(5, 0), reg(14, 0), reg(31, 0), reg(6, 0)
gates = act & gat
tap = act - gat
rings = []
for kind, r in (("ptap", (tap & psd) - nw), ("ntap", (tap & nw) - psd)):
    for p in r.each():
        if p.holes() > 0 and not (kdb.Region(p) & cont).is_empty():
            rings.append((kind, kdb.Region(kdb.Polygon(list(p.each_point_hull())))))
res = {"rows": []}
bad = []
found = {}
for kind, inside in rings:
    g = [p.bbox() for p in (gates & inside).each()]
    if not g or any(round(b.height() * dbu, 3) != 3.0 for b in g):
        continue
    xs = sorted(b.center().x for b in g)
    L = sorted({round(b.width() * dbu, 3) for b in g})
    mid = (xs[0] + xs[-1]) / 2
    off = max(abs((xs[i] - mid) + (xs[-1 - i] - mid)) for i in range(len(xs))) * dbu
    row = {"ring": kind, "gates": len(xs), "L": L, "asymmetry_um": round(off, 4),
           "pattern_um": [round((x - xs[0]) * dbu, 3) for x in xs]}
    res["rows"].append(row)
    found.setdefault(kind, []).append(row)
    if off > 0.005:
        bad.append(f"{kind} switch row ({len(xs)} gates) not mirror-symmetric: gate x pattern off by {off:.3f} um")
for kind, n, L in (("ptap", 6, [0.45]), ("ntap", 10, [0.4])):
    rows = found.get(kind, [])
    if [(r["gates"], r["L"]) for r in rows] != [(n, L)]:
        bad.append(f"{'NMOS' if kind == 'ptap' else 'PMOS'} switch row: expected one ring of {n} fingers 3 um / "
                   f"{L[0]} um, found {[(r['gates'], r['L']) for r in rows]}")
res["ok"] = not bad
res["message"] = "; ".join(bad) or "switch rows (6 NMOS, 10 PMOS fingers) mirror-symmetric"
print("RESULT " + json.dumps(res))
"""

# (b) The comparator input devices are matched to their bias reference as placed. From the layout's own
# connectivity (flattened; poly under the resistors' EXTBlock left out, so that no resistor joins two nets): a
# reference is a diode-connected finger (gate net = one of its drain / source nets); its inputs are the fingers
# of the same W / L on its gate net whose drain / source nets include neither its gate net nor its rail (the
# comparators' common-gate inputs have their sources on X / Y). Expected: two references (MB1 on VBN, MB3 on VBP)
# with two inputs each, all three of a group with the same W, L and orientation (active and poly outline
# relative to the gate), on one line, the reference in the middle with the inputs at equal distance, no other
# gate between them, and a dummy of the same size beyond each input at the same pitch.
MATCHED = r"""
top.flatten(True)
l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
def L(l, d):
    return l2n.make_layer(ly.layer(l, d), f"{l}_{d}")
act_r, gat_r = reg(1, 0), reg(5, 0) - reg(111, 0)
gate_r = act_r & gat_r
sd = l2n.make_layer(ly.layer(1, 0), "act")
po = l2n.make_layer(ly.layer(5, 0), "poly")
ext = L(111, 0)
sdd = sd - po
pod = po - ext
l2n.register(sdd, "sd"); l2n.register(pod, "po")
stack = [L(8, 0), L(19, 0), L(10, 0), L(29, 0), L(30, 0), L(49, 0), L(50, 0), L(66, 0), L(67, 0), L(125, 0), L(126, 0)]
cont = L(6, 0)
for i, lay in enumerate(stack):
    l2n.connect(lay)
    if i:
        l2n.connect(stack[i - 1], lay)
l2n.connect(sdd); l2n.connect(pod); l2n.connect(cont)
l2n.connect(sdd, cont); l2n.connect(pod, cont); l2n.connect(cont, stack[0])
l2n.extract_netlist()
def net(layer, x, y):
    n = l2n.probe_net(layer, kdb.DPoint(x, y))
    return None if n is None else n.cluster_id
act_p, gat_p = list(act_r.each()), list(reg(5, 0).each())
fingers = []
for p in gate_r.each():
    b = p.bbox().to_dtype(dbu)
    cx, cy = b.center().x, b.center().y
    a = next(q for q in act_p if q.inside(p.bbox().center())).bbox().to_dtype(dbu)
    g = next(q for q in gat_p if q.inside(p.bbox().center())).bbox().to_dtype(dbu)
    shape = tuple(round(v, 3) for v in (a.left - cx, a.bottom - cy, a.right - cx, a.top - cy,
                                        g.left - cx, g.bottom - cy, g.right - cx, g.top - cy))
    fingers.append({"x": cx, "y": cy, "W": round(b.height(), 3), "L": round(b.width(), 3), "shape": shape,
                    "g": net(pod, cx, cy), "l": net(sdd, b.left - 0.05, cy), "r": net(sdd, b.right + 0.05, cy)})
res = {"groups": []}
bad = []
groups = []
for ref in fingers:
    if ref["g"] is None or ref["g"] not in (ref["l"], ref["r"]):
        continue
    rail = ref["r"] if ref["l"] == ref["g"] else ref["l"]
    ins = [f for f in fingers if f is not ref and f["g"] == ref["g"] and (f["W"], f["L"]) == (ref["W"], ref["L"])
           and not {f["l"], f["r"]} & {ref["g"], rail}]
    if ins:
        groups.append((ref, ins))
for ref, ins in groups:
    grp = {"ref_at_um": [round(ref["x"], 3), round(ref["y"], 3)], "W": ref["W"], "L": ref["L"],
           "inputs_at_um": [[round(f["x"], 3), round(f["y"], 3)] for f in ins]}
    res["groups"].append(grp)
    where = f"reference {ref['W']}/{ref['L']} um at ({ref['x']:.2f}, {ref['y']:.2f})"
    if len(ins) != 2:
        bad.append(f"{where}: {len(ins)} input device(s), expected 2"); continue
    a, b = sorted(ins, key=lambda f: f["x"])
    if any(f["shape"] != ref["shape"] for f in ins):
        bad.append(f"{where}: an input is drawn in another orientation / outline than its reference")
    if any(abs(f["y"] - ref["y"]) > 0.005 for f in ins):
        bad.append(f"{where}: inputs not on the reference's line (y {a['y']:.3f} / {b['y']:.3f})")
    dl, dr = ref["x"] - a["x"], b["x"] - ref["x"]
    grp["pitch_um"] = [round(dl, 3), round(dr, 3)]
    if not (dl > 0 and dr > 0) or abs(dl - dr) > 0.005:
        bad.append(f"{where}: not common-centroid, inputs at -{dl:.3f} / +{dr:.3f} um from the reference")
    between = [f for f in fingers if abs(f["y"] - ref["y"]) < ref["W"] and a["x"] < f["x"] < b["x"] and f is not ref]
    if between:
        bad.append(f"{where}: {len(between)} other gate(s) between the inputs (not adjacent)")
    for f, sgn in ((a, -1), (b, 1)):
        d = [g for g in fingers if abs(g["y"] - ref["y"]) < 0.005 and abs(g["x"] - (f["x"] + sgn * dl)) < 0.005
             and (g["W"], g["L"]) == (ref["W"], ref["L"])]
        if not d:
            bad.append(f"{where}: no dummy of the same size one pitch beyond the input at x {f['x']:.2f}")
if len(groups) != 2:
    bad.append(f"{len(groups)} comparator input groups found, expected 2 (VBN / MB1, VBP / MB3)")
res["ok"] = not bad
res["message"] = "; ".join(bad) or ("2 input pairs matched to their reference (same W/L and orientation, "
                                    "common-centroid, dummies at the ends)")
print("RESULT " + json.dumps(res))
"""
CHECKS = {"centroid": CENTROID, "matched": MATCHED}


# ---------------------------------------------------------------- planted layout faults (aver_rect.faults)
# every device and wire is in the core cell (the top holds the core and the VA jumper): the edits work there
_CORE = f"top = ly.cell({EXTRACT_CELL!r})\n"
_MOVE = _CORE + """
def um(v):
    return int(round(v / dbu))
def move_device_at(pt, dx_um):
    hits = [i for i in top.each_inst() if i.bbox().contains(pt) and i.cell.name.startswith("sg13_hv_")]
    if len(hits) != 1:
        raise SystemExit("expected one device cell at %s, found %d" % (pt, len(hits)))
    top.transform(hits[0], kdb.Trans(kdb.Vector(um(dx_um), 0)))
    info.update(moved=hits[0].cell.name, at=str(pt.to_dtype(dbu)), dx_um=dx_um)
gates = reg(1, 0) & reg(5, 0)
"""
FAULTS = {
    # the driver hybrid_drvn (XDN1) cut from the switch gate GN1: the Via3 joining the column GN1 to the driver's
    # output lane (its lowest: the drivers sit in the tier below the switch rows) removed
    "gn1_open": {"edit": _CORE + """
m4, v3 = ly.find_layer(50, 0), ly.find_layer(49, 0)
lab = [s for li in ly.layer_indexes() if ly.get_info(li).layer == 50 for s in top.shapes(li).each()
       if s.is_text() and s.text_string == "GN1"]
if len(lab) != 1:
    raise SystemExit("expected one GN1 label on Metal4, found %d" % len(lab))
pt = kdb.Point(lab[0].text.x, lab[0].text.y)
col = [p for p in reg(50, 0).each() if p.inside(pt)]
if len(col) != 1:
    raise SystemExit("expected one Metal4 column under the GN1 label, found %d" % len(col))
cb = col[0].bbox()
vias = sorted([s for s in top.shapes(v3).each() if cb.left <= s.bbox().center().x <= cb.right
               and cb.bottom <= s.bbox().center().y <= cb.top], key=lambda s: s.bbox().bottom)
low = vias[0].bbox()
top.shapes(v3).erase(vias[0])
info.update(via_removed=str(low.to_dtype(dbu)), vias_on_column=len(vias))
""", "catchers": [("lvs", {"names": ("GN1",), "device": r"device C\.MN1 \(sg13_hv_nmos\)"})]},
    # the top cell's jumper tying the core's VA (the auxiliary circuits' supply) to VOUT removed: the comparators,
    # drivers, bias and mode control lose their supply, which the netlist ties to VOUT (cells/hybrid.spice)
    "va_untied": {"edit": """
m4 = ly.find_layer(50, 0)
n = top.shapes(m4).size()
if n != 1:
    raise SystemExit("expected the VA jumper alone on Metal4 in the top cell, found %d shapes" % n)
info.update(removed=str(list(top.shapes(m4).each())[0].bbox().to_dtype(dbu)))
top.shapes(m4).clear()
""", "catchers": [("lvs", {"names": ("VOUT",)})]},
    # a spacing cut: GatPoly one grid step under the Gat.b space from a gate
    "poly_space": {"edit": "poly_space", "catchers": [("drc", {"rule": "Gat.b"})]},
    # one finger of the NMOS switch row (the second from the left) moved 0.2 um: the row is no longer
    # mirror-symmetric (own check centroid)
    "switch_moved": {"edit": _MOVE + """
sw = sorted([p.bbox() for p in (gates - reg(31, 0)).each() if p.bbox().height() == um(3.0)], key=lambda b: b.left)
if len(sw) != 6:
    raise SystemExit("expected 6 NMOS switch fingers, found %d" % len(sw))
move_device_at(sw[1].center(), 0.2)
""", "catchers": [("check", {"check": "centroid"})]},
    # the right-hand comparator input (XCN2.XMI, beside XBI.XMB1) moved 0.2 um away from its reference: no
    # longer common-centroid (own check matched)
    "input_moved": {"edit": _MOVE + """
ng = sorted([p.bbox() for p in (gates - reg(31, 0)).each() if p.bbox().height() == um(0.5)
             and p.bbox().width() == um(0.45)], key=lambda b: (b.center().y, b.left))
runs, cur = [], [ng[0]]
for b in ng[1:]:
    if b.center().y == cur[-1].center().y and abs(b.left - cur[-1].left - um(2.2)) <= 1:
        cur.append(b)
    else:
        runs.append(cur); cur = [b]
runs.append(cur)
five = [r for r in runs if len(r) == 5]
if len(five) != 1:
    raise SystemExit("expected one row D MI1 MB1 MI2 D, found %d" % len(five))
move_device_at(five[0][3].center(), 0.2)
""", "catchers": [("check", {"check": "matched"})]},
}
