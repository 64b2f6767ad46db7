"""Rectifier layout flow for IHP SG13G2: generate, DRC, LVS, guard-ring check, PEX, area.

Python writes a Magic Tcl script that places PDK-generated devices
(magic::gencell sg13g2::sg13_hv_nmos / sg13_hv_pmos / cap_cmim), draws the
guard rings with the PDK's own ring procs, routes, labels the pins and writes
GDS / LEF / extracted SPICE.  KLayout parts (PDK DRC/LVS decks, ring check,
PNG) run through /opt/eda/bin/python in a subprocess.

    python -m aver_rect.layout {gds,drc,lvs,ring,pex,area,png,all}

All generated output goes to build/layout/ (git-ignored).  Small committed
views: layout/views/rectifier.lef, docs/img/rectifier_layout.png.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import ROOT
from .ngspice import PDK, pdk_env
from .spec import load_spec

BUILD = ROOT / "build" / "layout"
SPICE = ROOT / "cells" / "rectifier.spice"
VIEWS = ROOT / "layout" / "views"
PNG = ROOT / "docs" / "img" / "rectifier_layout.png"
TOP = "rectifier"
PDK_ROOT = pdk_env()["PDK_ROOT"]
# The PDK's run_drc.py / run_lvs.py need a Python with klayout, docopt, pandas and PyYAML: the EDA image
# ships one; elsewhere `make tools` installs them into the kit's venv and this falls back to it.
KPY = os.environ.get("KLAYOUT_PYTHON") or ("/opt/eda/bin/python" if os.path.exists("/opt/eda/bin/python")
                                           else sys.executable)
MAGIC = os.environ.get("MAGIC", "magic")
TECH = Path(PDK_ROOT) / PDK / "libs.tech"
MAGICRC = TECH / "magic" / "ihp-sg13g2.magicrc"
RUN_DRC = TECH / "klayout" / "tech" / "drc" / "run_drc.py"
RUN_LVS = TECH / "klayout" / "tech" / "lvs" / "run_lvs.py"

# ---------------------------------------------------------------- design data
# Devices of cells/rectifier.spice, drawn as nf=1 unit fingers (w per finger).
NMOS = dict(gen="sg13g2::sg13_hv_nmos", w=3.0, l=0.45)
PMOS = dict(gen="sg13g2::sg13_hv_pmos", w=3.0, l=0.4)
# A = device driving X (D=X, G=Y), B = device driving Y (D=Y, G=X), D = dummy.
# Common-centroid rows: NMOS  D A B B A D ; PMOS  D A B B A A B B A D
NROW = "DABBAD"
PROW = "DABBAABBAD"
NPITCH = 2.2
PPITCH = 2.6
# Dummies have gate, drain, source and bulk on the row rail; KLayout's LVS drops
# such fully shorted devices from the layout netlist, so the CDL does not list them.

CAP_W = 29.8          # cap_cmim plate w = l (um), as in rectifier.spice
CAP_NX, CAP_NY = 5, 6  # 30 plates per cap
CAP_PITCH = 31.6      # measured: 31.0 um Metal5 plate + 0.6 um gap
CAP_M5 = 31.0
CAP_TM1_IN = 0.8      # TopMetal1 plate inset from the Metal5 plate edge
CAP_GAP = 6.0         # between arrays


class FlowError(RuntimeError):
    """A flow step failed; the message names the step and its log file."""


def _run(step, cmd, log, cwd, timeout):
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                               env=pdk_env(), timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{step}: timed out after {timeout} s (log: {log})")
        except FileNotFoundError as e:
            raise FlowError(f"{step}: cannot run {cmd[0]}: {e}")
    return p.returncode, time.time() - t0


def _kpy(step, code, log, timeout=120):
    """Run a KLayout-python snippet; it prints one JSON line starting with RESULT."""
    BUILD.mkdir(parents=True, exist_ok=True)
    script = Path(str(log).replace(".log", ".py"))
    script.write_text(code)
    rc, _ = _run(step, [KPY, str(script)], log, BUILD, timeout)
    out = Path(log).read_text()
    m = re.search(r"^RESULT (.*)$", out, re.M)
    if rc != 0 or not m:
        raise FlowError(f"{step}: klayout python failed rc={rc} (log: {log})")
    return json.loads(m.group(1))


# ---------------------------------------------------------------- Magic Tcl
class Tcl:
    def __init__(self):
        self.lines = ["units microns", "snap internal", "drc off"]

    def __call__(self, s):
        self.lines.append(s)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self(f"paint {layer}")

    def hwire(self, layer, x1, x2, y, w):
        self.paint(layer, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, layer, x, y1, y2, w):
        self.paint(layer, x - w / 2, y1, x + w / 2, y2)

    def via(self, x, y, lo, hi):
        """Via stack from metal `lo` to metal `hi` (1..6, 6 = TopMetal1)."""
        for m in range(lo, hi + 1):      # metal pads a little larger than the cuts
            s = 0.26 if m < 5 else 0.6
            if m == 6:
                s = 1.0
            self.paint(f"m{m}", x - s, y - s, x + s, y + s)
        for m in range(lo, hi):
            s = 0.2 if m < 5 else 0.5
            if m == 5:
                s = 0.5
            self.paint(f"via{m}", x - s, y - s, x + s, y + s)

    def text(self):
        return "\n".join(self.lines) + "\n"


def _probe(work):
    """Measure the generated device cells: pin offsets from the cell's lower-left."""
    t = Tcl()
    t("load probe")
    res = {}
    for name, d, extra in (("PN", NMOS, ""), ("PP", PMOS, "")):
        t("box 0um 0um 0um 0um")
        t(f"magic::gencell {d['gen']} {name} w {d['w']} l {d['l']} nf 1 m 1 guard 0 "
          f"topc 1 botc 0 full_metal 1 viagate 0 conn_gates 0 {extra}")
        t(f"select cell {name}")
        t(f'puts "PROBE {name} bbox [box values]"')
        for p in "GDS":
            t(f"goto {name}/{p}")
            t(f'puts "PROBE {name} {p} [box values]"')
    t("quit -noprompt")
    (work / "probe.tcl").write_text(t.text())
    log = work / "probe.log"
    rc, _ = _run("probe", [MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "probe.tcl"],
                 log, work, 60)
    for line in log.read_text().splitlines():
        m = re.match(r"PROBE (\w+) (\w+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", line)
        if m:
            res.setdefault(m.group(1), {})[m.group(2)] = [float(m.group(i)) for i in range(3, 7)]
    for name in ("PN", "PP"):
        if name not in res or len(res[name]) != 4:
            raise FlowError(f"gds: device probe failed (log: {log})")
        bx = res[name]["bbox"]
        res[name] = {"w": bx[2] - bx[0], "h": bx[3] - bx[1],
                     **{p: (res[name][p][0] - bx[0], res[name][p][1] - bx[1]) for p in "GDS"}}
    return res


def _row(t, geo, kind, slots, pitch, x0, yc, rail):
    """Place one transistor row centred at y=yc starting at x0 and route it onto
    M3 tracks.  Returns a dict of track y positions and device x centres."""
    d = NMOS if kind == "n" else PMOS
    g = geo["PN" if kind == "n" else "PP"]
    nets = {"A": ("X", "Y"), "B": ("Y", "X"), "D": (rail, rail)}  # (drain, gate)
    ll_y = yc - g["h"] / 2
    gy = ll_y + g["G"][1]
    sdy = ll_y + g["D"][1]
    top = ll_y + g["h"]
    bot = ll_y
    # tracks: above gates: rail, X, Y ; below S/D: X, Y, rail
    tr = {"T_" + rail: top + 0.9, "T_X": top + 1.9, "T_Y": top + 2.9,
          "B_X": bot - 0.9, "B_Y": bot - 1.9, "B_" + rail: bot - 2.9}
    xs = []
    for i, s in enumerate(slots):
        name = f"M{kind.upper()}{i}"
        llx = x0 + i * pitch
        t("box 0um 0um 0um 0um")
        t(f"magic::gencell {d['gen']} {name} w {d['w']} l {d['l']} nf 1 m 1 guard 0 "
          f"topc 1 botc 0 full_metal 1 viagate 0 conn_gates 0")
        t(f"select cell {name}")
        t(f"move to {llx:.3f}um {ll_y:.3f}um")
        xg, xd, xsrc = llx + g["G"][0], llx + g["D"][0], llx + g["S"][0]
        xs.append(xg)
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
    return tr, xs


def _cap_array(t, name, llx, lly):
    """cap_cmim array with Metal5 plate lower-left at (llx, lly); straps columns."""
    t("box 0um 0um 0um 0um")
    t(f"magic::gencell sg13g2::cap_cmim {name} w {CAP_W} l {CAP_W} nx {CAP_NX} ny {CAP_NY}")
    t(f"select cell {name}")
    # the instance bbox includes 0.3 um Metal5 tabs below the bottom row
    t(f"move to {llx:.3f}um {lly - 0.3:.3f}um")
    W = CAP_NX * CAP_PITCH - (CAP_PITCH - CAP_M5)
    H = CAP_NY * CAP_PITCH - (CAP_PITCH - CAP_M5)
    for c in range(CAP_NX - 1):
        xr = llx + c * CAP_PITCH + CAP_M5
        xn = llx + (c + 1) * CAP_PITCH
        t.paint("m5", xr, lly, xn, lly + H)  # bottom-plate strap: fill column gap
        for r in range(CAP_NY):   # top-plate bridges, one per row
            yc = lly + r * CAP_PITCH + CAP_M5 / 2
            t.paint("m6", xr - CAP_TM1_IN, yc - 3, xn + CAP_TM1_IN, yc + 3)
    return (llx, lly, llx + W, lly + H)


def build_tcl(geo, work):
    t = Tcl()
    t(f"load {TOP}")
    # ---------------- transistor block, origin (0,0) = lower-left of NMOS ring
    gN, gP = geo["PN"], geo["PP"]
    wN = len(NROW) * NPITCH
    wP = len(PROW) * PPITCH
    wmax = max(wN, wP)
    xX, xY = 1.6, 1.6 + 1.4 + wmax + 1.4       # M4 columns for nets X, Y
    ring_x1, ring_x2 = 0.0, xY + 1.6
    # NMOS row
    yN = 0.0 + 1.4 + 2.9 + gN["h"] / 2           # row centre
    x0N = (xX + xY) / 2 - wN / 2 + (NPITCH - gN["w"]) / 2
    trN, _ = _row(t, geo, "n", NROW, NPITCH, x0N, yN, "VSS")
    ring_y1, ring_y2 = trN["B_VSS"] - 1.4, trN["T_Y"] + 1.4
    # PMOS row, above with room for the n-well ring
    yP = ring_y2 + 4.5 + 1.4 + 2.9 + gP["h"] / 2
    x0P = (xX + xY) / 2 - wP / 2 + (PPITCH - gP["w"]) / 2
    trP, _ = _row(t, geo, "p", PROW, PPITCH, x0P, yP, "VOUT")
    pring_y1, pring_y2 = trP["B_VOUT"] - 1.4, trP["T_Y"] + 1.4
    # guard rings (PDK procs: box = ring contact centreline)
    t.box(ring_x1, ring_y1, ring_x2, ring_y2)
    t("sg13g2::subconn_guard_draw")
    t.box(ring_x1, pring_y1, ring_x2, pring_y2)
    t("sg13g2::nwell_draw")
    # tracks on Metal3
    for tr, rail in ((trN, "VSS"), (trP, "VOUT")):
        for key, y in tr.items():
            net = key[2:]
            if net == rail:
                t.hwire("m3", ring_x1, ring_x2, y, 0.4)
                for xr in (ring_x1, ring_x2):       # rail onto the ring
                    t.via(xr, y, 1, 3)
            elif net == "X":
                t.hwire("m3", xX, xY - 1.6, y, 0.4)
                t.via(xX, y, 3, 4)
            else:
                t.hwire("m3", xX + 1.6, xY, y, 0.4)
                t.via(xY, y, 3, 4)
    # X / Y Metal4 columns up to the routing channel
    ych = pring_y2 + 3.0
    t.vwire("m4", xX, trN["B_X"] - 0.2, ych + 0.6, 0.6)
    t.vwire("m4", xY, trN["B_Y"] - 0.2, ych + 0.6, 0.6)
    # ---------------- caps above the block: CCP | CL | CCN
    Wc = CAP_NX * CAP_PITCH - (CAP_PITCH - CAP_M5)
    xc = (ring_x1 + ring_x2) / 2
    ycap = ych + 6.0
    cl = _cap_array(t, "CL", xc - Wc / 2, ycap)
    ccp = _cap_array(t, "CCP", cl[0] - CAP_GAP - Wc, ycap)
    ccn = _cap_array(t, "CCN", cl[2] + CAP_GAP, ycap)
    # X: Metal4 in the channel to under CCP, Metal5 up to its bottom plate
    xpx = ccp[2] - 15.0
    t.hwire("m4", xpx, xX + 0.3, ych, 0.8)
    t.via(xpx, ych, 4, 5)
    t.vwire("m5", xpx, ych, ycap + 2.0, 2.0)
    xpy = ccn[0] + 15.0
    t.hwire("m4", xY - 0.3, xpy, ych, 0.8)
    t.via(xpy, ych, 4, 5)
    t.vwire("m5", xpy, ych, ycap + 2.0, 2.0)
    # VSS: NMOS bottom rail -> Metal5 up to CL bottom plate
    xvss = xc - 5.0
    t.via(xvss, trN["B_VSS"], 3, 5)
    t.vwire("m5", xvss, trN["B_VSS"] - 0.5, ycap + 2.0, 2.0)
    # VOUT: PMOS top rail -> TopMetal1 up to CL top plate
    xvo = xc + 5.0
    t.via(xvo, trP["T_VOUT"], 3, 6)
    t.vwire("m6", xvo, trP["T_VOUT"] - 1.0, ycap + CAP_TM1_IN + 3.0, 2.0)
    # ---------------- pins (top cell labels on Metal5 / TopMetal1 -> pin purpose)
    def pin(name, layer, x, y):
        # paint in the top cell under the label so Magic's extraction ties the
        # port to the (sub-cell) plate it sits on
        t.paint(layer, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        t.box(x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        t(f"label {name} c {layer}")
        t(f"port make")
    cy = ycap + CAP_M5 / 2
    pin("RFP", "metal6", ccp[0] + CAP_M5 / 2, cy)
    pin("RFN", "metal6", ccn[0] + CAP_M5 / 2, cy)
    pin("VOUT", "metal6", cl[0] + CAP_M5 / 2, cy)
    pin("VSS", "metal5", xvss, ych)
    # internal net names (plain labels, not ports) for readable extraction / LVS
    for name, x in (("X", xX), ("Y", xY)):
        t.box(x - 0.2, ych - 2.2, x + 0.2, ych - 1.8)
        t(f"label {name} c metal4")
    t("port RFP index 1; port RFN index 2; port VOUT index 3; port VSS index 4")
    t("select top cell")
    t('puts "TOPBBOX [box values]"')
    return t


def _finish_tcl(t):
    """Save, strip labels from device cells, write GDS, LEF, extract."""
    t("save")
    t("set kids [cellname list children rectifier]")
    t("foreach c $kids { load $c; select top cell; erase labels; save }")
    t(f"load {TOP}")
    t("select top cell")
    t("drc on; drc check; drc catchup")
    t('puts "MAGICDRC [drc list count total]"')
    t(f"gds write {TOP}.gds")
    t(f"lef write {TOP}.lef")
    t("extract path ext")
    t("extract all")
    t("ext2spice lvs")
    t("ext2spice cthresh 0")
    t(f"ext2spice -p ext -o {TOP}_pex.spice")
    t("quit -noprompt")


def gds():
    """Build the layout with Magic; returns path of the GDS."""
    work = BUILD / "magic"
    if work.exists():
        shutil.rmtree(work)
    (work / "ext").mkdir(parents=True)
    geo = _probe(work)
    t = build_tcl(geo, work)
    _finish_tcl(t)
    (work / "rectifier.tcl").write_text(t.text())
    log = work / "magic.log"
    rc, dt = _run("gds", [MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "rectifier.tcl"],
                  log, work, 300)
    g = work / f"{TOP}.gds"
    if rc != 0 or not g.exists() or g.stat().st_size < 1000:
        raise FlowError(f"gds: magic failed rc={rc} (log: {log})")
    txt = log.read_text()
    if "Error" in txt and "error while" in txt.lower():
        raise FlowError(f"gds: magic reported errors (log: {log})")
    shutil.copy(g, BUILD / f"{TOP}.gds")
    VIEWS.mkdir(parents=True, exist_ok=True)
    shutil.copy(work / f"{TOP}.lef", VIEWS / f"{TOP}.lef")
    return BUILD / f"{TOP}.gds"


# ---------------------------------------------------------------- DRC
def drc(gds_path=None, timeout=600, run_dir=None):
    gds_path = Path(gds_path or BUILD / f"{TOP}.gds")
    rd = Path(run_dir) if run_dir else BUILD / "drc" / gds_path.stem
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir(parents=True)
    log = rd / "run_drc.log"
    rc, dt = _run("drc", [KPY, str(RUN_DRC), f"--path={gds_path}", f"--topcell={TOP}",
                          f"--run_dir={rd}", "--antenna", "--no_density", "--mp=4"],
                  log, rd, timeout)
    dbs = sorted(rd.glob("*.lyrdb"))
    if rc not in (0, 1) or not dbs:
        raise FlowError(f"drc: run_drc.py crashed or wrote no report rc={rc} (log: {log})")
    code = f"""
import klayout.rdb as rdb, json, collections
cnt = collections.Counter()
for f in {[str(d) for d in dbs]!r}:
    db = rdb.ReportDatabase("drc"); db.load(f)
    for it in db.each_item():
        cnt[db.category_by_id(it.category_id()).name()] += 1
print("RESULT " + json.dumps(dict(cnt)))
"""
    res = _kpy("drc-count", code, rd / "count.log")
    return {"errors": sum(res.values()), "rules": res, "rc": rc, "seconds": round(dt, 1),
            "reports": [str(d) for d in dbs], "log": str(log)}


# ---------------------------------------------------------------- LVS
def _num(v):
    m = re.match(r"([-+\d.eE]+)([a-zA-Z]*)", v)
    x = float(m.group(1))
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return x * scale[m.group(2).lower()[:1]] if m.group(2) else x


def make_cdl(spice=SPICE, out=None):
    """CDL from cells/rectifier.spice: X..sg13_hv_* -> M (W total, L, ng),
    X..cap_cmim -> C (w, l, m)."""
    out = Path(out or BUILD / f"{TOP}.cdl")
    lines = []
    for raw in Path(spice).read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() in (".subckt", ".ends"):
            lines.append(s)
            continue
        params = {k.lower(): v for k, v in (p.split("=") for p in tok if "=" in p)}
        nodes = [p for p in tok[1:] if "=" not in p]
        model = nodes.pop()
        if model.startswith("sg13_") and "mos" in model:
            ng = int(params.get("ng", params.get("nf", "1")))
            w = _num(params["w"]) * 1e6
            l = _num(params["l"]) * 1e6
            lines.append(f"M{tok[0][1:]} {' '.join(nodes)} {model} W={w:g}u L={l:g}u ng={ng}")
        elif model.startswith("cap_"):
            w = _num(params["w"]) * 1e6
            l = _num(params["l"]) * 1e6
            m = int(params.get("m", "1"))
            lines.append(f"C{tok[0][1:]} {' '.join(nodes)} {model} w={w:g}u l={l:g}u m={m}")
        else:
            raise FlowError(f"cdl: unsupported element in {spice}: {s}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def lvs(gds_path=None, timeout=300, run_dir=None):
    gds_path = Path(gds_path or BUILD / f"{TOP}.gds")
    rd = Path(run_dir) if run_dir else BUILD / "lvs"
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir(parents=True)
    cdl = make_cdl(out=rd / f"{TOP}.cdl")
    log = rd / "run_lvs.log"
    rc, dt = _run("lvs", [KPY, str(RUN_LVS), f"--layout={gds_path}", f"--netlist={cdl}",
                          f"--topcell={TOP}", f"--run_dir={rd}"], log, rd, timeout)
    dbs = sorted(rd.glob("*.lvsdb"))
    if not dbs:
        raise FlowError(f"lvs: no .lvsdb written rc={rc} (log: {log})")
    code = f"""
import klayout.db as kdb, json
lvs = kdb.LayoutVsSchematic(); lvs.read({str(dbs[0])!r})
xref = lvs.xref()
S = kdb.NetlistCrossReference
def st(s):
    return {{S.Match: "Match", S.NoMatch: "NoMatch", S.Mismatch: "Mismatch",
            S.MatchWithWarning: "MatchWithWarning", S.Skipped: "Skipped", S.None_: "None"}}.get(s, str(s))
out = {{"circuits": [], "bad_nets": [], "bad_devices": [], "bad_pins": []}}
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    out["circuits"].append([a.name if a else None, b.name if b else None, st(cp.status())])
    for np in xref.each_net_pair(cp):
        if np.status() not in (S.Match,):
            out["bad_nets"].append([np.first().name if np.first() else None,
                                   np.second().name if np.second() else None, st(np.status())])
    for dp in xref.each_device_pair(cp):
        if dp.status() not in (S.Match,):
            out["bad_devices"].append([dp.first().expanded_name() if dp.first() else None,
                                      dp.second().expanded_name() if dp.second() else None,
                                      st(dp.status())])
    for pp in xref.each_pin_pair(cp):
        if pp.status() not in (S.Match,):
            out["bad_pins"].append([pp.first().name() if pp.first() else None,
                                   pp.second().name() if pp.second() else None, st(pp.status())])
out["match"] = bool(out["circuits"]) and all(c[2] == "Match" for c in out["circuits"])
print("RESULT " + json.dumps(out))
"""
    res = _kpy("lvs-read", code, rd / "read.log")
    res.update(rc=rc, seconds=round(dt, 1), lvsdb=str(dbs[0]), log=str(log), cdl=str(cdl))
    return res


# ---------------------------------------------------------------- guard-ring check
RING_CODE = r"""
import klayout.db as kdb, json, sys
ly = kdb.Layout(); ly.read(GDS)
top = ly.top_cell()
def reg(l, d):
    li = ly.find_layer(l, d)
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()
act, gatpoly, psd, nsd, nw, tgo = reg(1,0), reg(5,0), reg(14,0), None, reg(31,0), reg(44,0)
cont = reg(6, 0)
# taps: Activ not under poly; p-tap = Activ & pSD outside n-well; n-tap = Activ in n-well not pSD
gates = act & gatpoly
tap_act = act - gatpoly
ptap = (tap_act & psd) - nw
ntap = (tap_act & nw) - psd
res = {"rings": [], "gates": gates.count(), "outside": []}
# a guard ring is a tap polygon with a hole (closed loop) that is contacted
def rings_of(r, kind):
    out = []
    for p in r.each():
        if p.holes() > 0 and not (kdb.Region(p) & cont).is_empty():
            out.append(p)
            res["rings"].append({"kind": kind, "bbox": str(p.bbox().to_dtype(ly.dbu)), "holes": p.holes()})
    return out
pr, nr = rings_of(ptap, "ptap"), rings_of(ntap, "ntap")
def hull(p):
    return kdb.Region(kdb.Polygon(list(p.each_point_hull())))
inside_p = kdb.Region(); [inside_p.insert(hull(p)) for p in pr]
inside_n = kdb.Region(); [inside_n.insert(hull(p)) for p in nr]
nmos_g = gates - nw
pmos_g = gates & nw
for g in nmos_g.each():
    if (kdb.Region(g) - inside_p).count():
        res["outside"].append(["nmos", str(g.bbox().to_dtype(ly.dbu))])
for g in pmos_g.each():
    if (kdb.Region(g) - inside_n).count():
        res["outside"].append(["pmos", str(g.bbox().to_dtype(ly.dbu))])
res["nmos_gates"], res["pmos_gates"] = nmos_g.count(), pmos_g.count()
res["ok"] = bool(pr) and bool(nr) and nmos_g.count() > 0 and pmos_g.count() > 0 and not res["outside"]
print("RESULT " + json.dumps(res))
"""


def ring(gds_path=None):
    """Own guard-ring check: a closed contacted p-tap ring around every NMOS
    gate and a closed n-tap ring (in n-well) around every PMOS gate."""
    gds_path = Path(gds_path or BUILD / f"{TOP}.gds")
    d = BUILD / "ring"
    d.mkdir(parents=True, exist_ok=True)
    return _kpy("ring", f"GDS = {str(gds_path)!r}\n" + RING_CODE, d / f"{gds_path.stem}.log")


def strip_rings(gds_in=None, gds_out=None):
    """Test helper: copy of the GDS with the tap rings' Activ removed."""
    gds_in = Path(gds_in or BUILD / f"{TOP}.gds")
    gds_out = Path(gds_out or BUILD / "ring" / "rectifier_noring.gds")
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    code = f"""
import klayout.db as kdb, json
ly = kdb.Layout(); ly.read({str(gds_in)!r})
top = ly.top_cell()
li = ly.find_layer(1, 0)
act = kdb.Region(top.begin_shapes_rec(li)).merged()
gat = kdb.Region(top.begin_shapes_rec(ly.find_layer(5, 0)))
keep = kdb.Region()
n = 0
for p in act.each():
    if p.holes() > 0: n += 1
    else: keep.insert(p)
top.flatten(True)
top.shapes(li).clear()
top.shapes(li).insert(keep)
ly.write({str(gds_out)!r})
print("RESULT " + json.dumps({{"removed": n}}))
"""
    res = _kpy("strip-rings", code, gds_out.with_suffix(".log"))
    return gds_out, res


# ---------------------------------------------------------------- area, PEX, PNG
def area(gds_path=None):
    gds_path = Path(gds_path or BUILD / f"{TOP}.gds")
    code = f"""
import klayout.db as kdb, json
ly = kdb.Layout(); ly.read({str(gds_path)!r})
b = ly.top_cell().dbbox()
print("RESULT " + json.dumps({{"w_um": b.width(), "h_um": b.height(), "mm2": b.width()*b.height()*1e-6}}))
"""
    res = _kpy("area", code, BUILD / "area.log")
    row = load_spec(ROOT / "spec" / "rectifier.yaml").row("area")   # the limit lives in the spec only
    res["limit_mm2"], res["brief_mm2"] = row.limit["max"], row.brief["max"]
    res["ok"] = row.passes(res["mm2"])
    print(f"area (bounding box, caps included)   {res['mm2']:.4f} mm2   limit <= {row.limit['max']:g} mm2   "
          f"brief <= {row.brief['max']:g} mm2   {'PASS' if res['ok'] else 'FAIL'}")
    return res


def pex():
    """Magic extraction (done in the gds step) -> build/layout/rectifier_pex.spice;
    checks it is a subckt `rectifier` with the 4 pins and simulates it with ngspice
    when ngspice is available."""
    src = BUILD / "magic" / f"{TOP}_pex.spice"
    if not src.exists():
        raise FlowError(f"pex: {src} missing; run the gds step (log: {BUILD / 'magic' / 'magic.log'})")
    dst = BUILD / f"{TOP}_pex.spice"
    shutil.copy(src, dst)
    txt = dst.read_text()
    m = re.search(r"^\.subckt\s+rectifier\s+(.*)$", txt, re.M | re.I)
    if not m:
        raise FlowError(f"pex: no .subckt rectifier in {dst}")
    pins = m.group(1).split()
    body = txt[m.end():txt.find(".ends", m.end())]
    body = body.replace("\n+", " ")
    inst = re.findall(r"^X\S*\s.*\s(\S+)\s*$", body, re.M)
    res = {"spice": str(dst), "pins": pins,
           "instances": {k: sum(1 for c in inst if c.startswith(k))
                         for k in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")},
           "parasitic_caps": len(re.findall(r"^C\S*\s", body, re.M))}
    if sorted(pins) != sorted(["RFP", "RFN", "VOUT", "VSS"]):
        raise FlowError(f"pex: subckt pins {pins} != RFP RFN VOUT VSS ({dst})")
    if shutil.which("ngspice"):
        res["sim"] = _pex_sim(dst, pins)
    return res


def _pex_sim(pex_spice, pins):
    d = BUILD / "pexsim"
    d.mkdir(parents=True, exist_ok=True)
    init = TECH / "ngspice" / ".spiceinit"
    if init.exists():
        (d / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    lib = TECH / "ngspice" / "models"
    conn = {"RFP": "rfp", "RFN": "rfn", "VOUT": "vout", "VSS": "0"}
    deck = f"""* rectifier extracted netlist smoke test
.lib {lib}/cornerMOShv.lib mos_tt
.lib {lib}/cornerCAP.lib cap_typ
.include {pex_spice}
VP rfp 0 SIN(0 1.5 100MEG)
VN rfn 0 SIN(0 -1.5 100MEG)
RL vout 0 10k
XR {' '.join(conn[p] for p in pins)} rectifier
.control
tran 0.1n 300n
meas tran vavg AVG v(vout) from=250n to=300n
echo "PEXSIM vavg=$&vavg"
quit
.endc
.end
"""
    (d / "tb.spice").write_text(deck)
    log = d / "tb.log"
    rc, dt = _run("pex-sim", ["ngspice", "-b", "tb.spice"], log, d, 240)
    m = re.search(r"PEXSIM vavg=([-\d.eE+]+)", log.read_text())
    if rc != 0 or not m:
        raise FlowError(f"pex: ngspice simulation of the extracted netlist failed (log: {log})")
    return {"vout_avg_V": float(m.group(1)), "seconds": round(dt, 1), "log": str(log)}


def png(gds_path=None, out=PNG):
    gds_path = Path(gds_path or BUILD / f"{TOP}.gds")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lyp = TECH / "klayout" / "tech" / "sg13g2.lyp"
    code = f"""
import klayout.lay as lay, json, os
v = lay.LayoutView()
v.load_layout({str(gds_path)!r}, True)
if os.path.exists({str(lyp)!r}):
    v.load_layer_props({str(lyp)!r})
v.max_hier(); v.zoom_fit()
v.save_image({str(out)!r}, 900, 520)
print("RESULT " + json.dumps({{"png": {str(out)!r}}}))
"""
    return _kpy("png", code, BUILD / "png.log")


def all_steps():
    t0 = time.time()
    out = {}
    g = gds()
    out["gds"] = str(g)
    out["drc"] = drc(g)
    out["lvs"] = lvs(g)
    out["ring"] = ring(g)
    out["area"] = area(g)
    out["pex"] = pex()
    out["png"] = png(g)
    out["seconds"] = round(time.time() - t0, 1)
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    step = argv[0] if argv else "all"
    steps = {"gds": lambda: {"gds": str(gds())}, "drc": drc, "lvs": lvs, "ring": ring,
             "pex": pex, "area": area, "png": png, "all": all_steps}
    if step not in steps:
        print(f"usage: python -m aver_rect.layout {{{','.join(steps)}}}", file=sys.stderr)
        return 2
    try:
        res = steps[step]()
    except FlowError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    print(json.dumps(res, indent=1))
    ok = True
    if step in ("drc", "all"):
        ok &= (res["drc"] if step == "all" else res)["errors"] == 0
    if step in ("lvs", "all"):
        ok &= (res["lvs"] if step == "all" else res)["match"]
    if step in ("ring", "all"):
        ok &= (res["ring"] if step == "all" else res)["ok"]
    if step in ("area", "all"):
        ok &= (res["area"] if step == "all" else res)["ok"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
