"""Layout generator of the cascade (cells/cascade.spice): Python writing Magic Tcl, for this block only.

Two rectifier stages (cells/rect_stage.spice, the rectifier's common-centroid switch rows with dummies), six
40 pF cap_cmim arrays, the stage-2 NMOS in an isolated p-well (the PDK's isolbox PCell: nBuLay + NWell ring,
Recog.diode over the ring and the text "isolbox", so that the PDK LVS extracts the isolbox device), and the
limiter cells/ovlim.spice (rhigh / rppd resistors as series segments of the PDK KLayout PCells, three MIM
plates, its MOS in their own guard rings). Floorplan and traps: layout/README.md, section "Cascade".

Interface read by the sign-off (aver_rect.layout): TOP, CELLS, DEVICES, PINS, draw(work), CHECKS, FAULTS.
"""
from aver_rect import magic
from aver_rect.corners import TYPICAL, parse_corner

TOP = "cascade"
# Extracted re-simulation plan: an R+C point costs ~4x a schematic one (765 R, 857 C, ~250 s CPU; the system
# bench's I-V ~25 min): the typical corner at 27 C and the spec's extremes at their temperatures, where the full
# schematic run is worst for each row (spec/cascade.yaml; tests/test_layout_cascade.py holds the two equal)
RESIM_PLAN = [(TYPICAL, [27.0]), (parse_corner("ss/bcs/bcs"), [125.0]), (parse_corner("ss/wcs/bcs"), [-40.0, 125.0]),
              (parse_corner("ff/wcs/bcs"), [125.0]), (parse_corner("sf/bcs/bcs"), [125.0]),
              (parse_corner("ss/wcs/wcs"), [-40.0]), (parse_corner("ff/bcs/wcs"), [125.0]),
              (parse_corner("ss/bcs/wcs"), [-40.0])]
CELLS = ["cells/cascade.spice", "cells/rect_stage.spice", "cells/ovlim.spice"]
PINS = ("RFP", "RFN", "VOUT", "VSS")

# ---------------------------------------------------------------- devices
FINGER = dict(nf=1, m=1, guard=0, topc=1, botc=0, full_metal=1, viagate=0, conn_gates=0)
MOS = {  # probe key: (generator, w per finger, l)
    "N3": ("sg13g2::sg13_hv_nmos", 3.0, 0.45),    # stage NMOS finger (6u/0.45u ng=2 -> 2 fingers)
    "P3": ("sg13g2::sg13_hv_pmos", 3.0, 0.4),     # stage PMOS finger (12u/0.4u ng=4 -> 4 fingers)
    "NS": ("sg13g2::sg13_hv_nmos", 5.0, 0.5),     # limiter shunt XMS finger (60u/0.5u ng=12 -> 12 fingers)
    "N1": ("sg13g2::sg13_hv_nmos", 1.0, 9.0),     # limiter XM1
    "NL": ("sg13g2::sg13_hv_nmos", 0.5, 8.0),     # limiter XM3
    "PL": ("sg13g2::sg13_hv_pmos", 0.5, 8.0),     # limiter XM2
}
GAP = {"n": 1.07, "p": 0.28}            # between unit cells in a row (the rectifier's pitches 2.2 / 2.6)
# stage rows, as the rectifier: A = device driving X (D=X, G=Y), B = driving Y (D=Y, G=X), D = dummy on the rail
NROW = "DABBAD"
PROW = "DABBAABBAD"

# limiter resistors: equal series segments of the PDK PCells (cells/ovlim.spice lists the same segments)
RES = {  # name: (pcell, segments, segment length um)
    "RP": ("rppd", 57, 40.085),
    "R1": ("rhigh", 43, 39.73),
    "R2": ("rhigh", 32, 38.27),
}
RW = 0.5                 # resistor width (um)
RPITCH = 0.75            # segment pitch: implants of neighbours merged by covering shapes, DRC clean
RGAP = 2.5               # between the rppd group and the rhigh groups (nSD edge)

CAP = magic.CapArray()   # each 40 pF cap: 5 x 6 plates of 29.8 um
CAP_GAP = 6.0
LIMCAP = {"XCB": 33.0, "XCT": 29.4, "XCF": 30.0}      # ovlim's single plates (w = l)
LIMCAP_GAP = 5.0

# isolbox: the PDK PCell is sized from the NMOS ring it encloses (ISO_MARGIN from the p-tap ring centreline to
# the NWell ring's inner edge); cells/cascade.spice carries the same w / l (outer size, ring 1.05 um)
ISO_MARGIN = 1.9
ISO_RING = 1.05

DEVICES = {"sg13_hv_nmos": 2 * len(NROW) + 12 + 2, "sg13_hv_pmos": 2 * len(PROW) + 1,
           "cap_cmim": 6 * CAP.nx * CAP.ny + 3,
           "rhigh": RES["R1"][1] + RES["R2"][1], "rppd": RES["RP"][1]}

# band between the two cap rows (um): everything but the arrays lives here
BAND = 66.0
LINE_Y = {"D": 1.0, "G": 2.0, "VSS": 3.0}             # Metal3 cross lines at the bottom of the band
CH_A, CH_B = 4.6, BAND - 4.6                         # Metal4 channels: stage 1 (to row A) / stage 2 (to row B)
VBUS = (BAND - 4.2, BAND - 2.2)                      # TopMetal1 VOUT bus (>= 1.64 from the row-B plate tabs)


def iso_size(ring_w, ring_h):
    """Outer (w, l) of the isolbox around a p-tap ring of ring_w x ring_h (centreline), as the PCell draws it:
    l along x, w along y."""
    return round(ring_h + 2 * ISO_MARGIN + 2 * ISO_RING, 3), round(ring_w + 2 * ISO_MARGIN + 2 * ISO_RING, 3)


# ---------------------------------------------------------------- rows
def _row(t, geo, prefix, units, xs, yc, above, below):
    return magic.mos_row(t, geo, MOS, FINGER, prefix, units, xs, yc, above, below)


def _xs(geo, keys, x0, kind):
    return magic.unit_xs(geo, keys, x0, GAP[kind])


def _stage(t, geo, s, ox, oy, rail_n, rail_p, iso=None):
    """One rectifier stage (the rectifier's transistor block) with the lower-left of its NMOS ring at (ox, oy).
    rail_n: NMOS source / dummy / ring net, rail_p: PMOS source / n-well net. iso: draw the NMOS row in the
    isolbox (the p-tap ring is then the isolated p-well's tap). Returns the block's coordinates."""
    gN, gP = geo["N3"], geo["P3"]
    wN = len(NROW) * (gN["w"] + GAP["n"]) - GAP["n"]
    wP = len(PROW) * (gP["w"] + GAP["p"]) - GAP["p"]
    xX, xY = ox + 1.6, ox + 1.6 + 1.4 + max(wN, wP) + 1.4
    rx1, rx2 = ox, xY + 1.6
    cx = (xX + xY) / 2
    nets = {"A": ("X", "Y"), "B": ("Y", "X")}

    def units(row, key, rail):
        return [(key, *(nets[c] if c in nets else (rail, rail)), rail) for c in row]
    yN = oy + 1.4 + 2.9 + gN["h"] / 2
    xs, _ = _xs(geo, ["N3"] * len(NROW), cx - wN / 2, "n")
    trN = _row(t, geo, f"{s}N", units(NROW, "N3", rail_n), xs, yN, [rail_n, "X", "Y"], ["X", "Y", rail_n])
    ry1, ry2 = trN["B"][rail_n] - 1.4, trN["T"]["Y"] + 1.4
    gap = 4.5 if iso is None else 2 * (ISO_MARGIN + ISO_RING) + 1.0
    yP = ry2 + gap + 1.4 + 2.9 + gP["h"] / 2
    xs, _ = _xs(geo, ["P3"] * len(PROW), cx - wP / 2, "p")
    trP = _row(t, geo, f"{s}P", units(PROW, "P3", rail_p), xs, yP, [rail_p, "X", "Y"], ["X", "Y", rail_p])
    py1, py2 = trP["B"][rail_p] - 1.4, trP["T"]["Y"] + 1.4
    t.ptap_ring(rx1, ry1, rx2, ry2)
    t.nwell_ring(rx1, py1, rx2, py2)
    for tr, rail in ((trN, rail_n), (trP, rail_p)):
        for side in ("T", "B"):
            t.switch_tracks(tr[side].items(), rail, rx1, rx2, xX, xY)
    out = dict(xX=xX, xY=xY, rx1=rx1, rx2=rx2, ry1=ry1, ry2=ry2, py1=py1, py2=py2, cx=cx,
               n_rail=trN["B"][rail_n], p_rail=trP["T"][rail_p], n_bot=trN["B"]["Y"], p_top=trP["T"]["Y"])
    if iso is not None:
        # isolbox PCell around the p-tap ring: origin = lower-left of the NWell ring's hole
        hx, hy = rx1 - ISO_MARGIN, ry1 - ISO_MARGIN
        t.instance("ISO", "XISO", hx, hy)
        out.update(hole=(hx, hy, rx2 + ISO_MARGIN, ry2 + ISO_MARGIN))
        # the NWell ring's n+ ring (contact ring "O") tied to the PMOS n-well ring (VOUT) by Metal1 straps
        ym = ry2 + ISO_MARGIN + ISO_RING / 2
        for x in (rx1 + 4.0, rx2 - 4.0):
            t.vwire("m1", x, ym - 0.3, py1 + 0.2, 0.6)
        out["tie_y"] = (ym, py1)
    return out


# ---------------------------------------------------------------- limiter
def _cover(pcell, n, L):
    return magic.res_cover(pcell, n, L, RPITCH)


def _resistors(t, pc, x0, y0):
    """The segmented chain D -(RP)- VOUT -(R1)- G -(R2)- VSS, left to right, segment origins at y = y0.
    Returns {net: (x, y)}: the taps (VOUT on top, D / G / VSS at the bottom), each a Metal1 point."""
    ends, x = {}, x0
    start_top = {"RP": False, "R1": True, "R2": False}     # R1 starts at RP's top end, R2 at R1's bottom end
    for name in ("RP", "R1", "R2"):
        pcell, n, L = RES[name]
        e0, e1, xs = magic.res_chain(t, f"{name}SEG", f"X{name}", n, pc[f"{name}SEG"]["pins"]["8/2"], x, y0, RPITCH,
                                     RW, start_top[name])
        t.instance(f"{name}COV", f"C{name}", xs[0], y0)
        ends[name] = (e0, e1)
        x = xs[-1] + RPITCH + (RGAP if name == "RP" else RPITCH)
    (rp0, rp1), (r10, r11), (r20, r21) = ends["RP"], ends["R1"], ends["R2"]
    # joints between the groups: RP's top end to R1's top start (VOUT), R1's bottom end to R2's start (G)
    for a, b in ((rp1, r10), (r11, r20)):
        t.paint("m1", a[0] - 0.23, min(a[1], b[1]) - 0.13, b[0] + 0.23, max(a[1], b[1]) + 0.13)
    return {"D": rp0, "VOUT": ((rp1[0] + r10[0]) / 2, rp1[1]), "G": ((r11[0] + r20[0]) / 2, r11[1]), "VSS": r21}


def _limiter(t, geo, pc, yb0, xb1, W):
    """ovlim: the resistor chain in the right part of the band, MOS rows and MIM plates in the left part, joined
    by the Metal3 cross lines D / G / VSS at the bottom of the band and the TopMetal1 VOUT bus at its top."""
    # ---- resistor chain (right part)
    nseg = sum(n for _, n, _ in RES.values())
    wres = (nseg - 1) * RPITCH + RGAP + RPITCH + RW
    x0 = W - 12.0 - wres
    y0 = yb0 + 9.0
    taps = _resistors(t, pc, x0, y0)
    for net in ("D", "G", "VSS"):
        x, y = taps[net]
        ys = y - 1.2
        t.vwire("m1", x, ys - 0.26, y, 0.26)
        t.via(x, ys, 1, 2)
        yl = yb0 + LINE_Y[net]
        t.vwire("m2", x, yl, ys, 0.26)
        t.via(x, yl, 2, 3)
    x, y = taps["VOUT"]
    t.vwire("m1", x, y, y + 1.6, 0.26)
    t.via(x, y + 1.6, 1, 6)
    t.vwire("m6", x, y + 1.6, yb0 + VBUS[1], 2.0)
    x_lines = max(taps[n][0] for n in ("D", "G", "VSS")) + 0.5
    # ---- NMOS row: M1 | M3 | MS x 12 in a p-tap ring (VSS)
    nunits = [("N1", "D", "G", "VSS"), ("NL", "E", "D", "VSS")] + [("NS", "VOUT", "E", "VSS")] * 12
    rx1 = xb1
    col = {"G": rx1 + 1.2, "D": rx1 + 2.2}
    xs, xend = _xs(geo, [u[0] for u in nunits], rx1 + 4.2, "n")
    rx2 = xend + 3.0
    col["E"] = rx2 - 1.6
    hmax = max(geo[u[0]]["h"] for u in nunits)
    yc = yb0 + 6.0 + 1.4 + 3.9 + hmax / 2
    trN = _row(t, geo, "LN", nunits, xs, yc, ["E", "D", "G"], ["VOUT", "E", "D", "VSS"])
    ry1, ry2 = trN["B"]["VSS"] - 1.4, trN["T"]["G"] + 1.4
    t.ptap_ring(rx1, ry1, rx2, ry2)
    # ---- PMOS M2 (gate D, drain E, source / n-well VOUT) right of the NMOS ring
    px1 = rx2 + 4.0
    pxs, pend = _xs(geo, ["PL"], px1 + 3.2, "p")
    px2 = pend + 3.2
    gp = geo["PL"]
    trP = _row(t, geo, "LP", [("PL", "E", "D", "VOUT")], pxs, yb0 + 6.0 + 1.4 + 2.9 + gp["h"] / 2, ["D"],
               ["E", "VOUT"])
    py1, py2 = trP["B"]["VOUT"] - 1.4, trP["T"]["D"] + 1.4
    t.nwell_ring(px1, py1, px2, py2)
    # ---- MIM plates above the rows: XCB (top G, bottom VSS) | XCT (VOUT, G) | XCF (VOUT, E)
    ytop = yb0 + VBUS[0] - 2.8
    x = xb1 - 2.0
    plate = {}
    for name, w in LIMCAP.items():
        cap = magic.CapArray(w=w, nx=1, ny=1, m5=w + 1.2)
        plate[name] = magic.cap_array(t, name, cap, x, ytop - cap.m5)
        x += cap.m5 + LIMCAP_GAP
    tin = 0.8
    xg5 = plate["XCT"][0] - 3.0            # G: TopMetal1 jumper up to the XCB-XCT tab
    xe5 = plate["XCF"][0] + 10.0           # E: Metal5 riser onto XCF's bottom plate
    xs5 = plate["XCB"][0] + 18.0           # VSS: Metal5 riser onto XCB's bottom plate
    xr6 = plate["XCT"][2] + LIMCAP_GAP / 2  # shunt drains (VOUT): TopMetal1 riser between XCT and XCF
    # ---- NMOS tracks
    for side in ("T", "B"):
        for net, y in trN[side].items():
            tx = trN["taps"][(side, net)]
            if net == "VSS":
                t.hwire("m3", rx1, rx2, y, 0.4)
                for xr in (rx1, rx2):
                    t.via(xr, y, 1, 3)
            elif net == "VOUT":
                t.hwire("m3", min(tx) - 0.2, xr6 + 0.4, y, 0.8)
            else:
                ext = {("T", "G"): xg5, ("T", "E"): xe5}.get((side, net), col[net])
                t.hwire("m3", min(col[net], min(tx)) - 0.2, max(col[net], max(tx), ext) + 0.2, y, 0.4)
                t.via(col[net], y, 3, 4)
    # columns: G and D down to their cross lines, E joins the NMOS tracks and the PMOS drain
    for net in ("G", "D"):
        t.vwire("m4", col[net], yb0 + LINE_Y[net] - 0.3, trN["T"][net] + 0.3, 0.6)
        t.via(col[net], yb0 + LINE_Y[net], 3, 4)
    t.vwire("m4", col["E"], trP["B"]["E"] - 0.3, trN["T"]["E"] + 0.3, 0.6)
    # ---- PMOS tracks: rail VOUT on the ring, gate D to its own column down to the D line, drain E to the E column
    t.hwire("m3", px1, px2, trP["B"]["VOUT"], 0.4)
    for xr in (px1, px2):
        t.via(xr, trP["B"]["VOUT"], 1, 3)
    cpd = px1 + 1.2
    t.hwire("m3", cpd - 0.2, max(trP["taps"][("T", "D")]) + 0.2, trP["T"]["D"], 0.4)
    t.via(cpd, trP["T"]["D"], 3, 4)
    t.vwire("m4", cpd, yb0 + LINE_Y["D"] - 0.3, trP["T"]["D"] + 0.3, 0.6)
    t.via(cpd, yb0 + LINE_Y["D"], 3, 4)
    t.hwire("m3", col["E"] - 0.2, max(trP["taps"][("B", "E")]) + 0.2, trP["B"]["E"], 0.4)
    t.via(col["E"], trP["B"]["E"], 3, 4)
    # ---- VSS: ring / track to the VSS cross line; XCB bottom plate
    t.vwire("m3", rx1 + 3.4, yb0 + LINE_Y["VSS"] - 0.2, trN["B"]["VSS"], 0.4)
    t.via(xs5, trN["B"]["VSS"], 3, 5)
    t.vwire("m5", xs5, trN["B"]["VSS"] - 0.6, plate["XCB"][1] + 1.0, 1.2)
    # ---- cross lines
    for net in ("D", "G"):
        t.hwire("m3", col[net] - 0.3, x_lines, yb0 + LINE_Y[net], 0.4)
    t.hwire("m3", rx1 + 3.0, x_lines, yb0 + LINE_Y["VSS"], 0.4)
    # ---- G: XCB top plate (TopMetal1 tab) -> TopVia1 -> a Metal5 tab of XCT's bottom plate, in the XCB-XCT gap;
    # the gate network (M1's gate, track, cross line, resistor taps) joins them on TopMetal1 only (a jumper): the
    # plates are then no antenna on M1's 9 um2 gate before TopMetal1 (Ant.b: cumulative area / gate <= 200;
    # XCB's TopMetal1 plate alone is ~1060 um2, XCT's Metal5 plate ~940 um2)
    yg = plate["XCB"][1] + 4.0
    xt = plate["XCT"][0]
    t.paint("m5", xt - 4.0, yg - 1.5, xt, yg + 1.5)
    t.via(xt - 3.0, yg, 5, 6)
    t.paint("m6", plate["XCB"][2] - tin - 0.5, yg - 1.0, xt - 2.0, yg + 1.0)
    t.via(xg5, trN["T"]["G"], 3, 6)
    t.vwire("m6", xg5, trN["T"]["G"] - 1.0, yg, 2.0)
    # ---- E: XCF bottom plate (Metal5 riser from the NMOS gate track E)
    t.via(xe5, trN["T"]["E"], 3, 5)
    t.vwire("m5", xe5, trN["T"]["E"] - 0.6, plate["XCF"][1] + 1.0, 1.2)
    # ---- VOUT: shunt drains and PMOS rail up on TopMetal1; XCT / XCF top plates to the bus
    t.via(xr6, trN["B"]["VOUT"], 3, 6)
    t.vwire("m6", xr6, trN["B"]["VOUT"] - 1.0, yb0 + VBUS[1], 2.0)
    xo = px2 + 2.5
    t.hwire("m3", px2, xo, trP["B"]["VOUT"], 0.4)
    t.via(xo, trP["B"]["VOUT"], 3, 6)
    t.vwire("m6", xo, trP["B"]["VOUT"] - 1.0, plate["XCF"][1] + tin + 3.0, 2.0)
    for k in ("XCT", "XCF"):
        xm = (plate[k][0] + plate[k][2]) / 2
        t.vwire("m6", xm, ytop - tin - 2.0, yb0 + VBUS[1], 4.0)
    return {"nring": (rx1, ry1, rx2, ry2), "pring": (px1, py1, px2, py2)}


def draw(work):
    geo = magic.probe(work, {k: (g, dict(w=w, l=l, **FINGER)) for k, (g, w, l) in MOS.items()})
    # stage-2 NMOS ring size (same arithmetic as _stage) -> the isolbox PCell's size
    gN, gP = geo["N3"], geo["P3"]
    wN = len(NROW) * (gN["w"] + GAP["n"]) - GAP["n"]
    wP = len(PROW) * (gP["w"] + GAP["p"]) - GAP["p"]
    ring_w = 1.6 + 1.4 + max(wN, wP) + 1.4 + 1.6
    ring_h = (1.4 + 2.9 + gN["h"] / 2) + gN["h"] / 2 + 2.9 + 1.4 - 0.0
    iso_w, iso_l = iso_size(ring_w, ring_h)
    cells = {f"{n}SEG": (p, {"w": f"{RW}u", "l": f"{L}u", "b": 0}) for n, (p, _, L) in RES.items()}
    cells.update({f"{n}COV": _cover(p, N, L) for n, (p, N, L) in RES.items()})
    cells["ISO"] = ("isolbox", {"w": f"{iso_w}u", "l": f"{iso_l}u", "cont_ring": "O"})
    gds, pc = magic.pcells(work, cells)
    t = magic.Tcl()
    t.read_cells(gds)
    t(f"load {TOP}")
    # ---------------- cap rows: row A (stage 1) at y = 0, row B (stage 2) above the band
    yA, yB = 0.0, CAP.height + BAND
    yb0 = CAP.height                    # band bottom
    xs = [0.0, CAP.width + CAP_GAP, 2 * (CAP.width + CAP_GAP)]
    A = {n: magic.cap_array(t, f"{n}1", CAP, x, yA) for n, x in zip(("CCP", "CL", "CCN"), xs)}
    B = {n: magic.cap_array(t, f"{n}2", CAP, x, yB) for n, x in zip(("CCP", "CL", "CCN"), xs)}
    W = A["CCN"][2]
    land_l, land_r = A["CCP"][2] - 15.0, A["CCN"][0] + 15.0       # X / Y landings on the coupling arrays
    # ---------------- stage 1 (bulk on the substrate, VSS) and stage 2 (isolated p-well, MID)
    s1 = _stage(t, geo, "S1", A["CL"][0] + 4.0, yb0 + CH_A + 3.0, "VSS", "MID")
    s2x = A["CL"][2] - 4.0 - ring_w
    # stage 2 from the top of the band down: find its height with a dry run of the arithmetic
    hN = ring_h
    hP = (1.4 + 2.9 + gP["h"] / 2) * 2 + 0.0
    s2_h = hN + 2 * (ISO_MARGIN + ISO_RING) + 1.0 + hP
    s2 = _stage(t, geo, "S2", s2x, yb0 + CH_B - 2.5 - s2_h, "MID", "VOUT", iso=(iso_w, iso_l))
    # X / Y columns (Metal4) to the channels, Metal4 along the channel, Metal5 onto the coupling arrays
    ya, ybb = yb0 + CH_A, yb0 + CH_B
    for x in (s1["xX"], s1["xY"]):
        t.vwire("m4", x, ya - 0.4, s1["p_top"] + 0.3, 0.6)
    for x in (s2["xX"], s2["xY"]):
        t.vwire("m4", x, s2["n_bot"] - 0.3, ybb + 0.4, 0.6)
    for yc, s, land_to, y_plate in ((ya, s1, yA + CAP.height - 2.0, None), (ybb, s2, yB + 2.0, None)):
        for x_from, x_to in ((s["xX"] + 0.3, land_l), (s["xY"] - 0.3, land_r)):
            t.hwire("m4", x_from, x_to, yc, 0.8)
            t.via(x_to, yc, 4, 5)
            t.vwire("m5", x_to, yc, land_to, 2.0)
    # stage 1: VSS (NMOS rail) -> Metal5 down onto CL1's bottom plate; MID (PMOS rail) -> TopMetal1 onto CL1's
    # top plate and Metal5 over to stage 2
    xv1, xm1 = s1["cx"] - 5.0, s1["cx"] + 5.0
    t.via(xv1, s1["n_rail"], 3, 5)
    t.vwire("m5", xv1, yA + CAP.height - 2.0, s1["n_rail"] + 0.5, 2.0)
    t.via(xm1, s1["p_rail"], 3, 6)
    t.vwire("m6", xm1, yA + CAP.height - CAP.tm1_in - 3.0, s1["p_rail"] + 1.0, 2.0)
    # VSS also down to the cross line (limiter, resistor chain)
    t.vwire("m3", xv1 + 3.0, yb0 + LINE_Y["VSS"] - 0.2, s1["n_rail"], 0.4)
    # stage 2: MID (NMOS rail) -> Metal5 up onto CL2's bottom plate; VOUT (PMOS rail) -> TopMetal1 onto CL2's top
    xm2, xo2 = s2["cx"] - 5.0, s2["cx"] + 5.0
    t.via(xm2, s2["n_rail"], 3, 5)
    t.vwire("m5", xm2, s2["n_rail"] - 0.5, yB + 2.0, 2.0)
    t.hwire("m5", xm1 - 0.6, xm2 + 1.0, s1["p_rail"], 2.0)          # MID: stage 1 PMOS rail -> stage 2 bulk
    t.via(xo2, s2["p_rail"], 3, 6)
    t.vwire("m6", xo2, s2["p_rail"] - 1.0, yB + CAP.tm1_in + 3.0, 2.0)
    # ---------------- TopMetal1 VOUT bus along the top of the band (limiter, resistor chain)
    xb1, xb2 = 12.0, W - 12.0
    t.hwire("m6", xb1, xb2, yb0 + sum(VBUS) / 2, VBUS[1] - VBUS[0])
    # RF inputs: TopMetal1 straps joining CCP1 / CCP2 and CCN1 / CCN2 across the band at the outer edges
    for x in (A["CCP"][0] + 3.8, A["CCN"][2] - 3.8):
        t.vwire("m6", x, yA + CAP.height - CAP.tm1_in - 3.0, yB + CAP.tm1_in + 3.0, 6.0)
    lim = _limiter(t, geo, pc, yb0, xb1, W)
    # ---------------- pins
    cy = yA + CAP.m5 / 2
    t.pin("RFP", "metal6", A["CCP"][0] + CAP.m5 / 2, cy)
    t.pin("RFN", "metal6", A["CCN"][0] + CAP.m5 / 2, cy)
    t.pin("VOUT", "metal6", B["CL"][0] + CAP.m5 / 2, yB + CAP.m5 / 2)
    t.pin("VSS", "metal5", xv1, yb0 + CH_A + 1.5)
    t.net_label("MID", "metal5", (xm1 + xm2) / 2, s1["p_rail"])
    t.port_order(PINS)
    return t


# ---------------------------------------------------------------- own checks
# Both stages' switch rows common-centroid: the gates of each stage row (L = 0.45 um NMOS, L = 0.4 um PMOS,
# grouped by row) mirror-symmetric about the row's centre.
CENTROID = r"""
gates = reg(1, 0) & reg(5, 0)
rows = {}
for p in gates.each():
    b = p.bbox()
    L = round(b.width() * ly.dbu, 3)
    if L in (0.45, 0.4):
        rows.setdefault((L, round(b.center().y * ly.dbu, 1)), []).append(b.center().x)
res = {"rows": {}}
bad = []
for (L, y), xs in sorted(rows.items()):
    xs.sort()
    mid = (xs[0] + xs[-1]) / 2
    off = max(abs((xs[i] - mid) + (xs[-1 - i] - mid)) for i in range(len(xs))) * ly.dbu
    res["rows"][f"L={L} y={y}"] = {"gates": len(xs), "asymmetry_um": off}
    if off > 0.005:
        bad.append(f"row L={L} at y={y}: gate x pattern off by {off:.3f} um")
want = {0.45: [6, 6], 0.4: [10, 10]}
for L, n in want.items():
    got = sorted(len(v) for (l, _), v in rows.items() if l == L)
    if got != n:
        bad.append(f"L={L}: rows of {got} gates, expected {n}")
res["ok"] = not bad
res["message"] = "; ".join(bad) or "4 stage rows (2 NMOS, 2 PMOS) mirror-symmetric"
print("RESULT " + json.dumps(res))
"""

# The PDK LVS does not say which net biases the isolation (nBuLay / NWell ring: its isolbox I terminal is a
# net of its own). This check does: every NWell ring over nBuLay (the isolbox) has a contacted n+ tap, and that
# tap is connected through metal to the pin labelled VOUT (and to no other pin).
VOUT_TIE = r"""
top.flatten(True)              # one flat circuit: net identities comparable across the PCells' shapes
l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
def L(l, d):
    return l2n.make_layer(ly.layer(l, d), f"{l}_{d}")
nw, nbl, act, psd, cont = L(31, 0), L(32, 0), L(1, 0), L(14, 0), L(6, 0)
ntap = (act - psd) & nw
stack = [L(8, 0), L(19, 0), L(10, 0), L(29, 0), L(30, 0), L(49, 0), L(50, 0), L(66, 0), L(67, 0), L(125, 0), L(126, 0)]
l2n.register(ntap, "ntap")
for i, lay in enumerate(stack):
    l2n.connect(lay)
    if i:
        l2n.connect(stack[i - 1], lay)
l2n.connect(nw); l2n.connect(nw, ntap); l2n.connect(ntap, cont); l2n.connect(cont, stack[0])
pins = {}
for lm in (8, 10, 30, 50, 67, 126):
    li = ly.find_layer(lm, 25)
    if li is None:
        continue
    for s in top.shapes(li).each():
        if s.is_text():
            idx = [8, 10, 30, 50, 67, 126].index(lm)
            pins.setdefault(s.text_string, []).append((stack[2 * idx], kdb.Point(s.text.x, s.text.y)))
l2n.extract_netlist()
def net_at(layer, pt):
    n = l2n.probe_net(layer, pt)
    return None if n is None else n.cluster_id
pin_nets = {}
for name, where in pins.items():
    for layer, pt in where:
        c = net_at(layer, pt)
        if c is not None:
            pin_nets.setdefault(c, set()).add(name)
res = {"rings": []}
bad = []
nw_r, nbl_r = reg(31, 0), reg(32, 0)
for p in nw_r.each():
    if p.holes() == 0 or (kdb.Region(p) & nbl_r).is_empty():
        continue
    ring = kdb.Region(p)
    taps = kdb.Region(top.begin_shapes_rec(ly.find_layer(1, 0))).merged() - reg(14, 0)
    taps = taps & ring
    conts = reg(6, 0) & taps
    bb = p.bbox().to_dtype(ly.dbu)
    if conts.is_empty():
        bad.append(f"isolation ring at {bb}: no contacted n+ tap"); continue
    c0 = next(conts.each()).bbox().center()
    c = net_at(stack[0], c0)
    names = sorted(pin_nets.get(c, set())) if c is not None else []
    res["rings"].append({"bbox": str(bb), "pins_on_net": names})
    if names != ["VOUT"]:
        bad.append(f"isolation ring at {bb}: its n+ tap reaches pins {names or 'none'}, must reach VOUT only")
if not res["rings"] and not bad:
    bad.append("no isolation ring (NWell ring over nBuLay) found")
res["ok"] = not bad
res["message"] = "; ".join(bad) or f"{len(res['rings'])} isolation ring(s) tied to VOUT"
print("RESULT " + json.dumps(res))
"""
CHECKS = {"centroid": CENTROID, "vout_tie": VOUT_TIE}


# ---------------------------------------------------------------- planted layout faults (aver_rect.faults)
# The isolated p-well of stage 2: the hole of the NWell ring over nBuLay; its p-tap ring (MID, the stage-2
# NMOS bulk) and the isolation ring's n+ contact ring (VOUT) are found in the GDS.
_ISO = """
nw, nbl = reg(31, 0), reg(32, 0)
iso = [p for p in nw.each() if p.holes() > 0 and not (kdb.Region(p) & nbl).is_empty()]
if len(iso) != 1:
    raise SystemExit("expected one isolation ring, found %d" % len(iso))
ring_nw = kdb.Region(iso[0])
hole = kdb.Region(kdb.Polygon(list(iso[0].each_point_hole(0))))
ptap = (reg(1, 0) & reg(14, 0)) & hole
ptap_ring = [p for p in ptap.each() if p.holes() > 0]
if len(ptap_ring) != 1:
    raise SystemExit("expected one p-tap ring in the isolated p-well, found %d" % len(ptap_ring))
pr = ptap_ring[0]
"""
FAULTS = {
    # stage-2 NMOS bulk on the wrong net: the isolated p-well's tap ring unhooked from MID (its Via1 removed)
    # and strapped by Metal1 to the isolation ring's n+ ring (VOUT)
    "s2_bulk_vout": {"edit": _ISO + """
v1 = ly.find_layer(19, 0)
ringr = kdb.Region(pr)
gone = [s for s in top.shapes(v1).each() if not (kdb.Region(s.bbox()) & ringr).is_empty()]
for s in gone:
    top.shapes(v1).erase(s)
hb, rb = hole.bbox(), pr.bbox()
um = lambda v: int(round(v / dbu))
yc = rb.center().y
top.shapes(ly.layer(8, 0)).insert(kdb.Box(hb.left - um(0.8), yc - um(0.5), rb.left + um(0.3), yc + um(0.5)))
info.update(vias_removed=len(gone), strap=str(kdb.Box(hb.left - um(0.8), yc, rb.left, yc).to_dtype(dbu)))
if not gone:
    raise SystemExit("no Via1 on the p-tap ring")
""", "catchers": [("lvs", {"names": ("MID", "VOUT"), "device": r"device S2\.MN\d \(sg13_hv_nmos\)"})]},
    # a spacing cut: GatPoly one grid step under the Gat.b space from a gate
    "poly_space": {"edit": "poly_space", "catchers": [("drc", {"rule": "Gat.b"})]},
    # the isolation ring left floating: the Metal1 ties from its n+ ring to the PMOS n-well ring (VOUT) removed.
    # The PDK LVS still matches (nBuLay / the ring's bias is not part of its isolbox device): own check vout_tie
    "nwell_untied": {"edit": _ISO + """
m1 = ly.find_layer(8, 0)
ob = ring_nw.bbox()
ties = [s for s in top.shapes(m1).each() if s.bbox().bottom < ob.top < s.bbox().top
        and ob.left < s.bbox().center().x < ob.right]
for s in ties:
    top.shapes(m1).erase(s)
info.update(ties_removed=len(ties))
if len(ties) < 1:
    raise SystemExit("no Metal1 tie leaving the isolation ring")
""", "catchers": [("check", {"check": "vout_tie"}), ("lvs_pass", {})]},
}
