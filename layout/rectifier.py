"""Layout generator of the rectifier (cells/rectifier.spice): Python writing Magic Tcl, for this block only.

Loaded by path by the sign-off (aver_rect.layout, keyed by block name); the shared pieces (Tcl writer, via
stacks, device probing, cap arrays, rings, pins) come from aver_rect.magic. Floorplan: layout/README.md.

What the sign-off reads from here:
    TOP       top cell name (= the .subckt name of the cell netlist)
    DEVICES   devices drawn, dummies included: {model: count}, checked on the extracted netlist and by the
              ring check
    draw(work) -> aver_rect.magic.Tcl   the block's floorplan (the sign-off appends save/GDS/LEF)
    CHECKS    block-specific layout checks: {name: KLayout-Python code}; the code sees kdb, json, GDS (path),
              ly, top, dbu and reg(layer, datatype) (merged flat Region), and prints one line
              "RESULT {json}" with "ok" (bool) and "message"
"""
from aver_rect import magic

TOP = "rectifier"

# Devices of cells/rectifier.spice, drawn as nf=1 unit fingers (w per finger).
NMOS = dict(gen="sg13g2::sg13_hv_nmos", w=3.0, l=0.45)
PMOS = dict(gen="sg13g2::sg13_hv_pmos", w=3.0, l=0.4)
FINGER = dict(nf=1, m=1, guard=0, topc=1, botc=0, full_metal=1, viagate=0, conn_gates=0)
# A = device driving X (D=X, G=Y), B = device driving Y (D=Y, G=X), D = dummy (gate, drain, source and bulk
# on the row rail; KLayout's LVS drops such fully shorted devices, so the CDL does not list them).
# Common-centroid rows: NMOS  D A B B A D ; PMOS  D A B B A A B B A D
NROW = "DABBAD"
PROW = "DABBAABBAD"
NPITCH = 2.2
PPITCH = 2.6
CAP = magic.CapArray()   # each 40 pF cap: 5 x 6 plates of 29.8 um, as in cells/rectifier.spice
CAP_GAP = 6.0            # between arrays

DEVICES = {"sg13_hv_nmos": len(NROW), "sg13_hv_pmos": len(PROW), "cap_cmim": 3 * CAP.nx * CAP.ny}
PINS = ("RFP", "RFN", "VOUT", "VSS")


def _row(t, geo, kind, slots, pitch, x0, yc, rail):
    """Place one transistor row centred at y=yc starting at x0 and route it onto Metal3 tracks.
    Returns the track y positions {T_/B_ + net}."""
    d = NMOS if kind == "n" else PMOS
    g = geo["PN" if kind == "n" else "PP"]
    nets = {"A": ("X", "Y"), "B": ("Y", "X"), "D": (rail, rail)}  # (drain, gate)
    ll_y = yc - g["h"] / 2
    gy = ll_y + g["G"][1]
    sdy = ll_y + g["D"][1]
    top, bot = ll_y + g["h"], ll_y
    # tracks: above the gates rail, X, Y; below the S/D X, Y, rail
    tr = {"T_" + rail: top + 0.9, "T_X": top + 1.9, "T_Y": top + 2.9,
          "B_X": bot - 0.9, "B_Y": bot - 1.9, "B_" + rail: bot - 2.9}
    for i, s in enumerate(slots):
        name = f"M{kind.upper()}{i}"
        llx = x0 + i * pitch
        t.gencell(d["gen"], name, w=d["w"], l=d["l"], **FINGER)
        t.place(name, llx, ll_y)
        xg, xd, xsrc = llx + g["G"][0], llx + g["D"][0], llx + g["S"][0]
        dnet, gnet = nets[s]
        # gate: Metal1 up to its track, via1+via2 onto Metal3
        gt = tr["T_" + gnet]
        t.vwire("m1", xg, gy, gt, 0.26)
        t.via(xg, gt, 1, 3)
        # drain / source: Metal2 (generator strip) down to the track, via2
        for x, net in ((xd, dnet), (xsrc, rail)):
            ty = tr["B_" + net]
            t.vwire("m2", x, ty, sdy, 0.26)
            t.via(x, ty, 2, 3)
    return tr


def draw(work):
    """The rectifier floorplan as a Magic Tcl script (top cell loaded, nothing saved yet)."""
    geo = magic.probe(work, {"PN": (NMOS["gen"], dict(w=NMOS["w"], l=NMOS["l"], **FINGER)),
                             "PP": (PMOS["gen"], dict(w=PMOS["w"], l=PMOS["l"], **FINGER))})
    t = magic.Tcl()
    t(f"load {TOP}")
    # ---------------- transistor block, origin (0,0) = lower-left of the NMOS ring
    gN, gP = geo["PN"], geo["PP"]
    wN, wP = len(NROW) * NPITCH, len(PROW) * PPITCH
    xX, xY = 1.6, 1.6 + 1.4 + max(wN, wP) + 1.4       # Metal4 columns for nets X, Y
    ring_x1, ring_x2 = 0.0, xY + 1.6
    yN = 1.4 + 2.9 + gN["h"] / 2                       # NMOS row centre
    trN = _row(t, geo, "n", NROW, NPITCH, (xX + xY) / 2 - wN / 2 + (NPITCH - gN["w"]) / 2, yN, "VSS")
    ring_y1, ring_y2 = trN["B_VSS"] - 1.4, trN["T_Y"] + 1.4
    # PMOS row above, with room for the n-well ring
    yP = ring_y2 + 4.5 + 1.4 + 2.9 + gP["h"] / 2
    trP = _row(t, geo, "p", PROW, PPITCH, (xX + xY) / 2 - wP / 2 + (PPITCH - gP["w"]) / 2, yP, "VOUT")
    pring_y1, pring_y2 = trP["B_VOUT"] - 1.4, trP["T_Y"] + 1.4
    t.ptap_ring(ring_x1, ring_y1, ring_x2, ring_y2)
    t.nwell_ring(ring_x1, pring_y1, ring_x2, pring_y2)
    # Metal3 tracks; the rails go onto the rings
    for tr, rail in ((trN, "VSS"), (trP, "VOUT")):
        t.switch_tracks(((key[2:], y) for key, y in tr.items()), rail, ring_x1, ring_x2, xX, xY)
    # X / Y Metal4 columns up to the routing channel
    ych = pring_y2 + 3.0
    t.vwire("m4", xX, trN["B_X"] - 0.2, ych + 0.6, 0.6)
    t.vwire("m4", xY, trN["B_Y"] - 0.2, ych + 0.6, 0.6)
    # ---------------- caps above the block: CCP | CL | CCN
    xc = (ring_x1 + ring_x2) / 2
    ycap = ych + 6.0
    cl = magic.cap_array(t, "CL", CAP, xc - CAP.width / 2, ycap)
    ccp = magic.cap_array(t, "CCP", CAP, cl[0] - CAP_GAP - CAP.width, ycap)
    ccn = magic.cap_array(t, "CCN", CAP, cl[2] + CAP_GAP, ycap)
    # X: Metal4 in the channel to under CCP, Metal5 up to its bottom plate; Y likewise to CCN
    for x_from, x_to, sgn in ((xX + 0.3, ccp[2] - 15.0, -1), (xY - 0.3, ccn[0] + 15.0, 1)):
        t.hwire("m4", x_from, x_to, ych, 0.8)
        t.via(x_to, ych, 4, 5)
        t.vwire("m5", x_to, ych, ycap + 2.0, 2.0)
    # VSS: NMOS bottom rail -> Metal5 up to the CL bottom plate
    xvss = xc - 5.0
    t.via(xvss, trN["B_VSS"], 3, 5)
    t.vwire("m5", xvss, trN["B_VSS"] - 0.5, ycap + 2.0, 2.0)
    # VOUT: PMOS top rail -> TopMetal1 strap up to the CL top plate
    xvo = xc + 5.0
    t.via(xvo, trP["T_VOUT"], 3, 6)
    t.vwire("m6", xvo, trP["T_VOUT"] - 1.0, ycap + CAP.tm1_in + 3.0, 2.0)
    # ---------------- pins: top-cell labels on TopMetal1 / Metal5 -> pin purpose
    cy = ycap + CAP.m5 / 2
    t.pin("RFP", "metal6", ccp[0] + CAP.m5 / 2, cy)
    t.pin("RFN", "metal6", ccn[0] + CAP.m5 / 2, cy)
    t.pin("VOUT", "metal6", cl[0] + CAP.m5 / 2, cy)
    t.pin("VSS", "metal5", xvss, ych)
    for name, x in (("X", xX), ("Y", xY)):
        t.net_label(name, "metal4", x, ych - 2.0)
    t.port_order(PINS)
    return t


# Block-specific check: both transistor rows are common-centroid. The gates of each row (nmos outside the
# n-well, pmos inside) must be mirror-symmetric about the row's centre: same count, same x pattern.
CENTROID = r"""
gates = reg(1, 0) & reg(5, 0)
nw = reg(31, 0)
res = {"rows": {}}
bad = []
for kind, g in (("nmos", gates - nw), ("pmos", gates & nw)):
    xs = sorted(p.bbox().center().x for p in g.each())
    if not xs:
        bad.append(f"{kind} row: no gates"); continue
    mid = (xs[0] + xs[-1]) / 2
    off = max(abs((xs[i] - mid) + (xs[-1 - i] - mid)) for i in range(len(xs))) * ly.dbu
    res["rows"][kind] = {"gates": len(xs), "asymmetry_um": off}
    if off > 0.005:
        bad.append(f"{kind} row not mirror-symmetric: gate x pattern off by {off:.3f} um")
res["ok"] = not bad
res["message"] = "; ".join(bad) or "both rows mirror-symmetric"
print("RESULT " + json.dumps(res))
"""
CHECKS = {"centroid": CENTROID}
