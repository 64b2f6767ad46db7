"""Shared pieces for the per-block layout generators (layout/<block>.py): a Magic Tcl writer, via stacks,
PDK device generation and probing, cap_cmim arrays with straps, guard rings, pins, and running Magic in batch.

A generator only describes its block's floorplan with these pieces; aver_rect.layout (the sign-off) runs
the script, writes GDS/LEF and checks the result. Nothing here knows about a particular block.
"""
from __future__ import annotations

import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from .ngspice import PDK, pdk_env

MAGIC = "magic"
TECH = Path(pdk_env()["PDK_ROOT"]) / PDK / "libs.tech"
MAGICRC = TECH / "magic" / "ihp-sg13g2.magicrc"
# PDK files a generated layout depends on: the magicrc, the tech files and the device generator procs
PDK_MAGIC_FILES = (MAGICRC, *sorted((TECH / "magic").glob("*.tech")), *sorted((TECH / "magic").glob("*.tcl")))
# A Python with the klayout module (the EDA image ships one; elsewhere the kit's venv after `make venv`): runs
# the PDK's KLayout decks and its KLayout PCell library (sg13g2_pycell_lib)
KPY = os.environ.get("KLAYOUT_PYTHON") or ("/opt/eda/bin/python" if os.path.exists("/opt/eda/bin/python")
                                           else sys.executable)
PCELL_PATHS = (TECH / "klayout" / "python", TECH / "klayout" / "python" / "pycell4klayout-api" / "source" / "python")
PDK_PCELL_FILES = tuple(sorted((TECH / "klayout" / "python" / "sg13g2_pycell_lib").rglob("*.py")))


class FlowError(RuntimeError):
    """A layout step failed (tool crash, timeout, missing output); the message names the step and its log."""


class Slots:
    """At most n tool processes (ngspice, KLayout, Magic) at a time across the threads of this process; a run
    that starts k processes (DRC --mp=k) takes k slots."""

    def __init__(self, n):
        self.n, self.free = n, n
        self.cond = threading.Condition()

    @contextmanager
    def __call__(self, k=1):
        k = min(k, self.n)
        with self.cond:
            self.cond.wait_for(lambda: self.free >= k)
            self.free -= k
        try:
            yield
        finally:
            with self.cond:
                self.free += k
                self.cond.notify_all()


SLOTS = Slots(int(os.environ.get("AVER_TOOL_JOBS", min(4, os.cpu_count() or 1))))


class Hung(FlowError):
    """A tool wrote no output for its stall limit: it was killed with every process it had started."""


def run_tool(step, cmd, log, cwd, timeout, slots=1, stall=None):
    """Run one tool with the PDK environment (taking `slots` of SLOTS); stdout+stderr to `log`.
    Returns (returncode, seconds). A timeout or a missing executable raises FlowError: never a result.

    timeout: seconds for the whole run, or None. stall: seconds without one new byte in `log`, or None; a run
    past it raises Hung. Either way the tool is killed together with every process it started (its own
    process group), so no orphan keeps running or writing into the folder of the next run."""
    with SLOTS(slots):
        return _run_tool(step, cmd, log, cwd, timeout, stall)


def _kill_group(p):
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    p.wait()


def _run_tool(step, cmd, log, cwd, timeout, stall=None):
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            p = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, env=pdk_env(),
                                 stdin=subprocess.DEVNULL, start_new_session=True)
        except FileNotFoundError as e:
            raise FlowError(f"{step}: cannot run {cmd[0]}: {e}") from None
        try:
            size, quiet_since = 0, t0
            while True:
                try:
                    return p.wait(timeout=None if timeout is None and stall is None else 0.5), time.time() - t0
                except subprocess.TimeoutExpired:
                    pass
                now = time.time()
                if timeout is not None and now - t0 > timeout:
                    raise FlowError(f"{step}: timed out after {timeout} s (log: {log})")
                if os.fstat(fh.fileno()).st_size != size:
                    size, quiet_since = os.fstat(fh.fileno()).st_size, now
                elif stall is not None and now - quiet_since > stall:
                    raise Hung(f"{step}: hung: no output for {stall} s (log: {log})")
        finally:
            if p.returncode is None:        # timed out, hung or interrupted: no process of the run survives
                _kill_group(p)


def run_magic(step, script_text, work, name, timeout=300):
    """Write `name`.tcl into `work` and run Magic in batch there with the PDK's magicrc.

    Returns the log text; a non-zero exit raises FlowError naming the log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.tcl").write_text(script_text)
    log = work / f"{name}.log"
    rc, _ = run_tool(step, [MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}.tcl"], log, work,
                     timeout)
    if rc != 0:
        raise FlowError(f"{step}: magic exited {rc} (log: {log})")
    return log.read_text(errors="replace")


# ---------------------------------------------------------------- Tcl writer
class Tcl:
    """Lines of a Magic Tcl script; coordinates in microns."""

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
        """Via stack from metal `lo` to metal `hi` (1..6, 6 = TopMetal1), pads a little larger than the cuts
        (Magic's own DRC flags V*.c1 otherwise)."""
        for m in range(lo, hi + 1):
            s = 0.26 if m < 5 else 0.6 if m == 5 else 1.0
            self.paint(f"m{m}", x - s, y - s, x + s, y + s)
        for m in range(lo, hi):
            s = 0.2 if m < 5 else 0.5
            self.paint(f"via{m}", x - s, y - s, x + s, y + s)

    def gencell(self, gen, name, **params):
        """Place a PDK device generator instance at the origin (move it with place())."""
        self("box 0um 0um 0um 0um")
        self(f"magic::gencell {gen} {name} " + " ".join(f"{k} {v}" for k, v in params.items()))

    def place(self, name, x, y):
        self(f"select cell {name}")
        self(f"move to {x:.3f}um {y:.3f}um")

    def ptap_ring(self, x1, y1, x2, y2):
        """The PDK's p+ substrate tap ring (box = ring contact centreline). The ThickGateOx variants
        (hvsubconn_guard_draw / hvnwell_draw) fail TGO.f; the LV rings are clean."""
        self.box(x1, y1, x2, y2)
        self("sg13g2::subconn_guard_draw")

    def nwell_ring(self, x1, y1, x2, y2):
        """The PDK's n-well with its n+ tap ring (box = ring contact centreline)."""
        self.box(x1, y1, x2, y2)
        self("sg13g2::nwell_draw")

    def switch_tracks(self, tracks, rail, x1, x2, xX, xY):
        """Metal3 tracks of a switch row, (net, y) each: the rail's track spans the ring (x1..x2) and drops to
        Metal1 on it at both ends; X and Y tracks run to their Metal4 columns at xX / xY."""
        for net, y in tracks:
            if net == rail:
                self.hwire("m3", x1, x2, y, 0.4)
                for xr in (x1, x2):
                    self.via(xr, y, 1, 3)
            elif net == "X":
                self.hwire("m3", xX, xY - 1.6, y, 0.4)
                self.via(xX, y, 3, 4)
            else:
                self.hwire("m3", xX + 1.6, xY, y, 0.4)
                self.via(xY, y, 3, 4)

    def pin(self, name, layer, x, y):
        """A port label. A small patch of the metal is painted in the top cell under it: Magic's extraction ties
        a top-level port label only to top-cell paint."""
        self.paint(layer, x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        self.box(x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self(f"label {name} c {layer}")
        self("port make")

    def net_label(self, name, layer, x, y):
        """A plain net name (not a port), for readable LVS and extraction."""
        self.box(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self(f"label {name} c {layer}")

    def read_cells(self, gds):
        """Read a GDS library of PDK KLayout PCells (pcells()) as read-only cells: Magic places them like its own
        cells but writes their GDS data unchanged (the marker, text and implant layers Magic's own output style
        does not write: Recog.diode, the 'isolbox' text, EXTBlock, nSD of rhigh)."""
        self("gds readonly true")
        self(f"gds read {Path(gds).resolve()}")

    def instance(self, cell, name, x, y):
        """Place cell `cell` (e.g. from read_cells) as instance `name` with its origin at (x, y)."""
        self(f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um")
        self(f"getcell {cell} child 0 0")
        self(f"identify {name}")

    def port_order(self, names):
        self("; ".join(f"port {n} index {i}" for i, n in enumerate(names, 1)))

    def text(self):
        return "\n".join(self.lines) + "\n"


def finish(t, top, gds, lef, keep=()):
    """Save, erase the labels inside generated device cells (they become extra nets/pins in LVS), Magic DRC
    count (printed as MAGICDRC n), write GDS and LEF, quit. keep: sub-cells of the top that are the block's own
    (a core with its ports): their labels stay, their children's go."""
    t("save")
    t(f"set kids [cellname list children {top}]")
    for k in keep:
        t(f"set kids [concat [lsearch -all -inline -not -exact $kids {k}] [cellname list children {k}]]")
    t("foreach c $kids { load $c; select top cell; erase labels; save }")
    t(f"load {top}")
    t("select top cell")
    t('puts "TOPBBOX [box values]"')
    t("drc on; drc check; drc catchup")
    t('puts "MAGICDRC [drc list count total]"')
    t(f"gds write {gds}")
    t(f"lef write {lef}")
    t("quit -noprompt")


# ---------------------------------------------------------------- device probing
def probe(work, devices, pins="GDS"):
    """Generate each device once in a scratch cell and measure it.

    devices = {name: (generator, {param: value})}. Returns {name: {"w", "h", <pin>: (dx, dy)}}: the cell size
    and each pin's offset from the cell's lower-left corner."""
    t = Tcl()
    t("load probe")
    for name, (gen, params) in devices.items():
        t.gencell(gen, name, **params)
        t(f"select cell {name}")
        t(f'puts "PROBE {name} bbox [box values]"')
        for p in pins:
            t(f"goto {name}/{p}")
            t(f'puts "PROBE {name} {p} [box values]"')
    t("quit -noprompt")
    log = run_magic("probe", t.text(), work, "probe", 60)
    raw = {}
    for m in re.finditer(r"^PROBE (\w+) (\w+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", log, re.M):
        raw.setdefault(m.group(1), {})[m.group(2)] = [float(m.group(i)) for i in range(3, 7)]
    geo = {}
    for name in devices:
        got = raw.get(name, {})
        if set(got) != {"bbox", *pins}:
            raise FlowError(f"probe: device {name} not measured (log: {Path(work) / 'probe.log'})")
        bx = got["bbox"]
        geo[name] = {"w": bx[2] - bx[0], "h": bx[3] - bx[1],
                     **{p: (got[p][0] - bx[0], got[p][1] - bx[1]) for p in pins}}
    return geo


# ---------------------------------------------------------------- PDK KLayout PCells
PCELL_CODE = r"""
import sys, json
sys.path[:0] = PATHS
import pya
import sg13g2_pycell_lib  # registers the PDK library SG13_dev
lib = pya.Library.library_by_name("SG13_dev")
src = pya.Layout(); src.dbu = 0.001
out = pya.Layout(); out.dbu = 0.001
res = {}
for name, (pcell, params) in CELLS.items():
    cell = out.create_cell(name)
    if pcell == "shapes":             # plain boxes {"layer/datatype": [[x1, y1, x2, y2], ...]}
        for ld, boxes in params.items():
            li = out.layer(*map(int, ld.split("/")))
            for b in boxes:
                cell.shapes(li).insert(pya.DBox(*b))
    else:
        decl = lib.layout().pcell_declaration(pcell)
        if decl is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        var = src.cell(src.add_pcell_variant(lib, decl.id(), params))
        cell.copy_tree(var)
    pins = {}
    for li in out.layer_indexes():
        info = out.get_info(li)
        if info.datatype == 2:          # pin purpose
            boxes = [s.dbbox() for s in cell.shapes(li).each()]
            if boxes:
                pins[f"{info.layer}/{info.datatype}"] = [[p.left, p.bottom, p.right, p.top] for p in boxes]
    b = cell.dbbox()
    res[name] = {"bbox": [b.left, b.bottom, b.right, b.top],
                 "pins": pins}
out.write(GDS)
print("RESULT " + json.dumps(res))
"""


def pcells(work, cells, name="pcells"):
    """Generate PDK KLayout PCells (sg13g2_pycell_lib, library SG13_dev) into work/<name>.gds, one top-level
    cell per entry, for Tcl.read_cells / Tcl.instance.

    cells = {cell name: (pcell, {param: value})}, e.g. {"R1SEG": ("rhigh", {"w": "0.5u", "l": "39.73u"})};
    pcell "shapes" makes a cell of plain boxes, {"14/0": [[x1, y1, x2, y2], ...]} (layers Magic cannot write).
    Returns (gds path, {cell name: {"bbox": [x1, y1, x2, y2], "pins": {"8/2": [[x1, y1, x2, y2], ...]}}}),
    coordinates in um relative to the cell origin."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{name}.gds"
    script = work / f"{name}.py"
    script.write_text(f"PATHS = {[str(p) for p in PCELL_PATHS]!r}\nGDS = {str(gds)!r}\nCELLS = {cells!r}\n"
                      + PCELL_CODE)
    log = work / f"{name}.log"
    rc, _ = run_tool("pcells", [KPY, str(script)], log, work, 120)
    m = re.search(r"^RESULT (.*)$", log.read_text(errors="replace"), re.M)
    if rc != 0 or not m or not gds.exists():
        raise FlowError(f"pcells: KLayout PCell generation failed rc={rc} (log: {log})")
    return gds, json.loads(m.group(1))


# ---------------------------------------------------------------- cap_cmim arrays
@dataclass(frozen=True)
class CapArray:
    """A cap_cmim array as the PDK generator draws it (sizes measured on the SG13G2 generator)."""
    w: float = 29.8          # plate w = l (um)
    nx: int = 5
    ny: int = 6
    pitch: float = 31.6      # 31.0 um Metal5 plate + 0.6 um gap
    m5: float = 31.0         # Metal5 (bottom plate) size per plate
    tm1_in: float = 0.8      # TopMetal1 inset from the Metal5 plate edge

    @property
    def width(self):
        return self.nx * self.pitch - (self.pitch - self.m5)

    @property
    def height(self):
        return self.ny * self.pitch - (self.pitch - self.m5)


def cap_array(t, name, cap, llx, lly):
    """Place a cap_cmim array with its Metal5 lower-left at (llx, lly) and strap it: the generator joins rows
    only, so the Metal5 column gaps are filled (bottom plate) and each row gets 6 um TopMetal1 bridges (top
    plate). Returns the Metal5 bounding box (x1, y1, x2, y2)."""
    big = {"wmax": cap.w, "lmax": cap.w} if cap.w > 30.0 else {}     # the generator's default limit is 30 um
    t.gencell("sg13g2::cap_cmim", name, w=cap.w, l=cap.w, nx=cap.nx, ny=cap.ny, **big)
    # the instance bbox includes 0.3 um Metal5 tabs below the bottom row
    t.place(name, llx, lly - 0.3)
    for c in range(cap.nx - 1):
        xr = llx + c * cap.pitch + cap.m5
        xn = llx + (c + 1) * cap.pitch
        t.paint("m5", xr, lly, xn, lly + cap.height)
        for r in range(cap.ny):
            yc = lly + r * cap.pitch + cap.m5 / 2
            t.paint("m6", xr - cap.tm1_in, yc - 3, xn + cap.tm1_in, yc + 3)
    return (llx, lly, llx + cap.width, lly + cap.height)


# ---------------------------------------------------------------- transistor rows
def unit_xs(geo, keys, x0, gap):
    """Lower-left x of unit cells (probe keys) placed left to right from x0, `gap` apart. Returns (xs, right edge)."""
    out, x = [], x0
    for k in keys:
        out.append(x)
        x += geo[k]["w"] + gap
    return out, x - gap


def place_units(t, geo, mos, finger, prefix, keys, xs, yc):
    """Place unit devices (probe keys into mos = {key: (generator, w, l)}) centred at y=yc with lower-left x from
    xs, named prefix0, prefix1, ... Returns per unit its gate (xg, gy) and drain / source (xd, xs, sdy) points."""
    out = []
    for i, (key, llx) in enumerate(zip(keys, xs)):
        gen, w, l = mos[key]
        g = geo[key]
        name = f"{prefix}{i}"
        t.gencell(gen, name, w=w, l=l, **finger)
        ll_y = yc - g["h"] / 2
        t.place(name, llx, ll_y)
        out.append({"name": name, "xg": llx + g["G"][0], "gy": ll_y + g["G"][1], "xd": llx + g["D"][0],
                    "xs": llx + g["S"][0], "sdy": ll_y + g["D"][1]})
    return out


def mos_row(t, geo, mos, finger, prefix, units, xs, yc, above, below):
    """Place unit fingers centred at y=yc with lower-left x from xs and route them to Metal3 tracks inside the
    row's ring: gates up on Metal1 to the tracks above (nets `above`, nearest first), drains / sources down on
    Metal2 to the tracks below (`below`). units = [(probe key, drain, gate, source)].
    Returns {"T": {net: y}, "B": {net: y}, "taps": {(side, net): [x, ...]}, "top", "bot"}."""
    hmax = max(geo[u[0]]["h"] for u in units)
    top, bot = yc + hmax / 2, yc - hmax / 2
    tr = {"T": {n: top + 0.9 + i for i, n in enumerate(above)},
          "B": {n: bot - 0.9 - i for i, n in enumerate(below)}, "taps": {}, "top": top, "bot": bot}
    for (key, dnet, gnet, snet), p in zip(units, place_units(t, geo, mos, finger, prefix, [u[0] for u in units],
                                                            xs, yc)):
        ty = tr["T"][gnet]
        t.vwire("m1", p["xg"], p["gy"], ty, 0.26)
        t.via(p["xg"], ty, 1, 3)
        tr["taps"].setdefault(("T", gnet), []).append(p["xg"])
        for x, net in ((p["xd"], dnet), (p["xs"], snet)):
            by = tr["B"][net]
            t.vwire("m2", x, by, p["sdy"], 0.26)
            t.via(x, by, 2, 3)
            tr["taps"].setdefault(("B", net), []).append(x)
    return tr


# ---------------------------------------------------------------- resistors as series segments
def res_cover(pcell, n, length, pitch):
    """Implant / salicide-block boxes over a group of n segments of a PDK resistor PCell (local coordinates of
    the first segment), for pcells(): the segments' own shapes leave notches between neighbours at this pitch
    (pSD.b, EXTB.b)."""
    x2 = (n - 1) * pitch
    imp = [[-0.18, -0.61, x2 + 0.68, length + 0.61]]
    shapes = {"14/0": imp, "111/0": [[-0.2, -0.61, x2 + 0.7, length + 0.61]], "28/0": [[-0.2, 0.0, x2 + 0.7, length]]}
    if pcell == "rhigh":
        shapes["7/0"] = imp
    return ("shapes", shapes)


def res_chain(t, seg_cell, inst, n, pins, x0, y0, pitch, w, start_top):
    """n series segments of the PCell `seg_cell` (pcells() entry; pins = its "8/2" pin boxes) from x0 at `pitch`,
    origins at y = y0, named inst_1..inst_n, joined by Metal1 alternately at the top and the bottom. start_top:
    the chain's first end is the first segment's top pin. Returns (first end, last end, xs): ends are Metal1
    points (x, y)."""
    pins = sorted(pins, key=lambda b: b[1])
    yb, ytp = (pins[0][1] + pins[0][3]) / 2, (pins[1][1] + pins[1][3]) / 2
    xs = [x0 + i * pitch for i in range(n)]
    for i, xi in enumerate(xs):
        t.instance(seg_cell, f"{inst}_{i + 1}", xi, y0)
    for i in range(n - 1):
        yj = y0 + (ytp if (i % 2 == 0) != start_top else yb)
        t.paint("m1", xs[i] + 0.02, yj - 0.13, xs[i + 1] + w - 0.02, yj + 0.13)
    end_top = (n % 2 == 1) != start_top
    return ((xs[0] + w / 2, y0 + (ytp if start_top else yb)), (xs[-1] + w / 2, y0 + (ytp if end_top else yb)), xs)


# ---------------------------------------------------------------- tiers of rings, lanes and columns
# A floorplan of many small devices as horizontal tiers, bottom to top. A tier is a line of items side by side:
# rows of unit devices each in its own guard ring, resistor chains, single MIM plates. Every item brings its
# terminals out to the tier's two lane regions (gates up, drains / sources / resistor ends / plate taps down):
# Metal3 lanes outside the rings, one per net and region, packed left edge first. A net that appears in more than
# one region gets one Metal4 column, at an x of its own, with a Via3 on each of its lanes.
LANE_PITCH = 0.9          # Metal3 lanes; 0.52 um via pads on neighbouring lanes 0.38 um apart
LANE_W = 0.3              # Metal3 lane width: the lanes' coupling to their neighbours is wiring C of every net
LANE_END_SPACE = 1.2      # between two lanes of different nets on one line
COL_PITCH = 1.0           # Metal4 columns (0.3 um) with 0.52 um via pads
RING_Y = 2.3              # device edge to the ring's contact centreline, below and above the row
RING_X = 3.0              # the same, left and right
RING_GAP = 4.5            # between the contact centrelines of neighbouring rings (n-well ring included)
HOP = 0.7                 # gate leads leave the ring on Metal2: Via1 this far above the row


def pack_lanes(intervals, space=LANE_END_SPACE):
    """Left-edge packing: intervals {key: (x1, x2)} -> ({key: lane index}, number of lanes)."""
    lanes, out = [], {}
    for key, (x1, x2) in sorted(intervals.items(), key=lambda kv: (kv[1][0], kv[1][1], str(kv[0]))):
        for i, end in enumerate(lanes):
            if end + space <= x1:
                lanes[i] = x2
                out[key] = i
                break
        else:
            lanes.append(x2)
            out[key] = len(lanes) - 1
    return out, len(lanes)


class Tiers:
    """Tiers of items routed by lanes and columns (see above). Usage: add() tiers of items (ring_item, res_item,
    cap_item), bottom tier first, then draw() once; afterwards .xpos / .yc / .lanes / .cols hold the geometry."""

    def __init__(self, geo, mos, finger, gap=None):
        self.geo, self.mos, self.finger = geo, mos, finger
        self.gap = gap or {"n": 1.07, "p": 0.28}
        self.tiers = []

    # ---- items: each returns a dict with its width, height and a draw(t, x, yc) -> taps function
    def ring_item(self, kind, net, units, prefix):
        """A row of unit devices in one guard ring: kind "n" (p-tap ring) or "p" (n-well + n-tap ring), ring net
        `net` (the devices' bulk), units [(probe key, drain, gate, source)] left to right."""
        geo = self.geo
        keys = [u[0] for u in units]
        xs, right = unit_xs(geo, keys, 0.0, self.gap[kind])
        hmax = max(geo[k]["h"] for k in keys)
        w = right + 2 * RING_X
        item = {"kind": "ring", "type": kind, "net": net, "units": units, "w": w, "h": hmax + 2 * RING_Y + 1.0,
                "prefix": prefix}

        def draw(t, x, yc):
            x1, x2 = x, x + w
            y1, y2 = yc - hmax / 2 - RING_Y, yc + hmax / 2 + RING_Y
            pts = place_units(t, geo, self.mos, self.finger, prefix, keys, [x + RING_X + v for v in xs], yc)
            (t.ptap_ring if kind == "n" else t.nwell_ring)(x1, y1, x2, y2)
            hop = yc + hmax / 2 + HOP
            taps = []
            for (key, d, g, s), p in zip(units, pts):
                if self.mos[key][1] < 0.5:
                    # the generator's drain / source Metal1 of a finger below 0.5 um is under the M1.d min area
                    for xm in (p["xd"], p["xs"]):
                        t.paint("m1", xm - 0.15, p["sdy"] - 0.3, xm + 0.15, p["sdy"] + 0.1)
                taps.append(("T", g, p["xg"], ("gate", p["gy"], hop)))
                taps.append(("B", d, p["xd"], ("m2", p["sdy"])))
                taps.append(("B", s, p["xs"], ("m2", p["sdy"])))
            taps.append(("B", net, x1 + 1.5, ("m1", y1)))          # the ring itself
            item.update(ring=(x1, y1, x2, y2), pts=pts)
            return taps
        item["draw"] = draw
        return item

    def res_item(self, chains, pc, pitch, w, prefix="R"):
        """Resistors as series segments side by side, chains [(name, segment cell, cover cell, n, net_a, net_b)]:
        n even, so both ends of every chain are at the bottom (start at the first segment's bottom pin)."""
        xs0, x = [], 0.0
        hmax, ybot = 0.0, 0.0
        for name, seg, cov, n, a, b in chains:
            if n % 2:
                raise FlowError(f"resistor {name}: {n} segments, an even count keeps both ends at the bottom")
            xs0.append(x)
            x += (n - 1) * pitch + 2 * pitch
            hmax = max(hmax, pc[seg]["bbox"][3] - pc[seg]["bbox"][1])
            ybot = min(ybot, pc[seg]["bbox"][1])
        width = x - 2 * pitch + w
        item = {"kind": "res", "w": width, "h": hmax + 1.4}

        def draw(t, x, yc):
            y0 = yc - hmax / 2 - ybot
            taps = []
            for (name, seg, cov, n, a, b), dx in zip(chains, xs0):
                e0, e1, xs = res_chain(t, seg, f"X{prefix}{name}", n, pc[seg]["pins"]["8/2"], x + dx, y0, pitch, w,
                                       False)
                t.instance(cov, f"C{prefix}{name}", xs[0], y0)
                taps += [("B", a, e0[0], ("m1", e0[1])), ("B", b, e1[0], ("m1", e1[1]))]
            return taps
        item["draw"] = draw
        return item

    def cap_item(self, caps, gap=3.0):
        """Single cap_cmim plates side by side, caps [(name, w, top net, bottom net)]: each plate's bottom (Metal5)
        and top (TopMetal1, by a tab below the plate) come down on Metal2 to the lanes below."""
        sizes = [c[1] + 1.2 for c in caps]
        width = sum(sizes) + gap * (len(caps) - 1)
        hmax = max(sizes)
        item = {"kind": "caps", "w": width, "h": hmax + 2 * 3.6, "stacks": []}

        def draw(t, x, yc):
            taps = []
            py = yc - hmax / 2 + 1.0
            for (name, w, top, bot), s in zip(caps, sizes):
                cap_array(t, name, CapArray(w=w, nx=1, ny=1, m5=s), x, py)
                xt, yt = x + s / 2, py - 2.5
                t.paint("m6", xt - 1.0, yt - 1.0, xt + 1.0, py + s / 2)
                t.via(xt, yt, 2, 6)
                xb, yb = x + s - 0.7, py + 0.7
                t.via(xb, yb, 2, 5)
                taps += [("B", top, xt, ("m2", yt)), ("B", bot, xb, ("m2", yb))]
                item["stacks"] += [xt, xb]
                x += s + gap
            return taps
        item["draw"] = draw
        return item

    def add(self, items):
        self.tiers.append(items)

    # ---- floorplan
    @staticmethod
    def xplace(items, centre):
        """Lower-left x of a tier's items, RING_GAP apart, centred on x = centre."""
        total = sum(i["w"] for i in items) + RING_GAP * (len(items) - 1)
        x, xs = round(centre - total / 2, 2), []
        for it in items:
            xs.append(x)
            x = round(x + it["w"] + RING_GAP, 2)
        return xs

    def draw(self, t, y0, centre, fixed=None, first=(), direct=()):
        """Place the tiers bottom to top from y0 (each tier's items centred on x = centre, RING_GAP apart; centre
        may be a list, one per tier), route, paint. fixed: {net: (x, y_top)} columns at a given x running up to
        y_top (None: its highest lane; the caller extends it). first: nets whose columns are placed next, nearest
        their taps (short, critical nets). direct: nets routed on Metal5 alone, by a via stack at each terminal
        (over the device, inside its ring) and a Metal5 trunk along their tier: no lane, no column, nothing of
        another net beside them (the comparator outputs: every fF slows the turn-off). Returns the y of the top
        of the last region."""
        fixed = fixed or {}
        # x placement (independent of y)
        centres = centre if isinstance(centre, (list, tuple)) else [centre] * len(self.tiers)
        self.xpos = [self.xplace(items, c) for items, c in zip(self.tiers, centres)]
        # a dry run of every item at yc = 0 gives the taps' x (y is relative): a throw-away Tcl
        dry = Tcl()
        taps = []           # (tier, side, net, x, conn relative to yc)
        for ti, items in enumerate(self.tiers):
            for it, x in zip(items, self.xpos[ti]):
                for side, net, xt, conn in it["draw"](dry, x, 0.0):
                    taps.append((ti, side, net, xt, conn))
        region = lambda ti, side: 2 * ti + (1 if side == "T" else 0)
        nreg = 2 * len(self.tiers)
        pieces, dtier = {}, {}
        for ti, side, net, xt, _ in taps:
            if net in direct:
                dtier.setdefault(net, set()).add(ti)
                continue
            pieces.setdefault(net, {}).setdefault(region(ti, side), []).append(xt)
        if any(len(v) != 1 for v in dtier.values()):
            raise FlowError(f"direct nets must stay within one tier: {dtier}")
        # columns: fixed ones first, then by span (widest first), each at the free x nearest its taps
        cols, used = {}, []

        def free(x, lo, hi):
            return all(abs(x - ux) >= COL_PITCH or uhi + 1 < lo or hi + 1 < ulo for ux, ulo, uhi in used)
        for ti, items in enumerate(self.tiers):
            for it in items:
                for xs_ in it.get("stacks", []):
                    used.append((xs_, region(ti, "B"), region(ti, "T")))
        for ti, side, net, xt, _ in taps:          # the direct nets' stacks hold Metal4 pads in the rings
            if net in direct:
                used.append((xt, region(ti, "B"), region(ti, "T")))
        for net, (x, _) in fixed.items():
            lo = min(pieces[net])
            # at the x asked for, or the nearest free x (a stack's pad or an earlier fixed column there)
            x = min((round(x + d, 2) for d in [0.5 * k * s for k in range(41) for s in (1, -1)]
                     if free(round(x + d, 2), lo, nreg)), key=lambda c: abs(c - x))
            cols[net] = (x, lo, nreg)
            used.append((x, lo, nreg))
        xmin = min(min(v) for p in pieces.values() for v in p.values()) - 2.0
        xmax = max(max(v) for p in pieces.values() for v in p.values()) + 2.0
        first = [n for n in (first or ()) if n in pieces and n not in fixed and len(pieces[n]) > 1]
        order = first + sorted((n for n in pieces if n not in fixed and n not in first and len(pieces[n]) > 1),
                               key=lambda n: (-(max(pieces[n]) - min(pieces[n])), n))
        for net in order:
            lo, hi = min(pieces[net]), max(pieces[net])
            allx = sorted(x for v in pieces[net].values() for x in v)
            med = allx[len(allx) // 2]

            def cost(x):
                return sum(max(0.0, min(v) - x, x - max(v)) for v in pieces[net].values()) + 0.01 * abs(x - med)
            cands = [round(xmin + 0.5 * k, 2) for k in range(int((xmax - xmin) / 0.5) + 1)]
            best = min((c for c in cands if free(c, lo, hi)), key=cost)
            cols[net] = (best, lo, hi)
            used.append((best, lo, hi))
        # lanes per region
        lane_of, nlanes = {}, [0] * nreg
        for r in range(nreg):
            iv = {}
            for net, p in pieces.items():
                if r in p:
                    xs_ = list(p[r]) + ([cols[net][0]] if net in cols else [])
                    iv[net] = (min(xs_) - 0.3, max(xs_) + 0.3)
            got, nlanes[r] = pack_lanes(iv)
            for net, k in got.items():
                lane_of[(r, net)] = (k, iv[net])
        # y placement, bottom to top
        y = y0
        self.yc, lane_y = [], {}
        for ti, items in enumerate(self.tiers):
            h = max(i["h"] for i in items)
            yb = y + LANE_PITCH * (nlanes[region(ti, "B")] + 1)
            yc = round(yb + h / 2, 2)
            self.yc.append(yc)
            yt = yb + h
            for (r, net), (k, _) in lane_of.items():
                if r == region(ti, "B"):
                    lane_y[(r, net)] = round(yb - LANE_PITCH * (k + 1), 3)
                elif r == region(ti, "T"):
                    lane_y[(r, net)] = round(yt + LANE_PITCH * (k + 1), 3)
            y = yt + LANE_PITCH * (nlanes[region(ti, "T")] + 1) + 0.6
        ytop = y
        # paint: items, connectors, lanes, columns
        trunk = {}
        for ti, items in enumerate(self.tiers):
            for it, x in zip(items, self.xpos[ti]):
                for side, net, xt, conn in it["draw"](t, x, self.yc[ti]):
                    if net in direct:
                        if conn[0] == "gate":
                            t.vwire("m1", xt, conn[1], conn[2], 0.26)
                            yv, lo = conn[2], 1
                        else:
                            yv, lo = conn[1], 2 if conn[0] == "m2" else 1
                        for m in range(lo, 6):         # small pads up to Metal5 (no TopVia1 to enclose)
                            t.paint(f"m{m}", xt - 0.26, yv - 0.26, xt + 0.26, yv + 0.26)
                            if m < 5:
                                t.paint(f"via{m}", xt - 0.2, yv - 0.2, xt + 0.2, yv + 0.2)
                        trunk.setdefault(net, []).append((xt, yv, self.yc[ti]))
                        continue
                    ly = lane_y[(region(ti, side), net)]
                    if conn[0] == "gate":
                        gy, hop = conn[1], conn[2]
                        t.vwire("m1", xt, gy, hop, 0.26)
                        t.via(xt, hop, 1, 2)
                        t.vwire("m2", xt, hop, ly, 0.26)
                        t.via(xt, ly, 2, 3)
                    elif conn[0] == "m2":
                        t.vwire("m2", xt, ly, conn[1], 0.26)
                        t.via(xt, ly, 2, 3)
                    else:                       # Metal1 (ring, resistor end)
                        t.vwire("m1", xt, ly, conn[1], 0.26)
                        t.via(xt, ly, 1, 3)
        for net, pts in trunk.items():              # Metal5: a trunk at the stacks' median y, a branch per stack
            ys = sorted(p[1] for p in pts)
            ym = round(ys[len(ys) // 2], 3)
            t.hwire("m5", min(p[0] for p in pts) - 0.15, max(p[0] for p in pts) + 0.15, ym, 0.3)
            for xv, yv, _ in pts:
                if abs(yv - ym) > 0.1:
                    t.vwire("m5", xv, min(yv, ym) - 0.15, max(yv, ym) + 0.15, 0.3)
            trunk[net] = [(p[0], p[1], ym) for p in pts]
        self.direct = trunk
        # lanes 0.3 um wide, flush with their end pads; pads closer than 1 um on one lane are joined (two 0.52 um
        # pads on a 0.3 um lane leave a notch below the M3.b space between them)
        self.lanes = {}
        for (r, net), (k, _) in lane_of.items():
            ly = lane_y[(r, net)]
            xs_ = sorted(set(list(pieces[net][r]) + ([cols[net][0]] if net in cols else [])))
            t.hwire("m3", xs_[0] - 0.26, xs_[-1] + 0.26, ly, LANE_W)
            for a, b in zip(xs_, xs_[1:]):
                if b - a < 1.0:
                    t.hwire("m3", a - 0.26, b + 0.26, ly, 0.52)
            self.lanes[(r, net)] = (xs_[0] - 0.26, xs_[-1] + 0.26, ly)
        self.cols = {}
        for net, (x, lo, hi) in cols.items():
            ys = [lane_y[(r, net)] for r in pieces[net]]
            ytop_c = fixed[net][1] if net in fixed and fixed[net][1] is not None else max(ys)
            t.vwire("m4", x, min(ys) - 0.3, ytop_c + 0.3, 0.3)
            for yv in ys:
                t.via(x, yv, 3, 4)
            self.cols[net] = (x, min(ys), ytop_c)
        self.pieces = pieces
        return ytop
