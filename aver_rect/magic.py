"""Shared pieces for the per-block layout generators (layout/<block>.py): a Magic Tcl writer, via stacks,
PDK device generation and probing, cap_cmim arrays with straps, guard rings, pins, and running Magic in batch.

A generator only describes its block's floorplan with these pieces; aver_rect.layout (the sign-off) runs
the script, writes GDS/LEF and checks the result. Nothing here knows about a particular block.
"""
from __future__ import annotations

import json
import os
import re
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


SLOTS = Slots(int(os.environ.get("AVER_TOOL_JOBS", "4")))


def run_tool(step, cmd, log, cwd, timeout, slots=1):
    """Run one tool with the PDK environment (taking `slots` of SLOTS); stdout+stderr to `log`.
    Returns (returncode, seconds). A timeout or a missing executable raises FlowError: never a result."""
    with SLOTS(slots):
        return _run_tool(step, cmd, log, cwd, timeout)


def _run_tool(step, cmd, log, cwd, timeout):
    t0 = time.time()
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, env=pdk_env(),
                               timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{step}: timed out after {timeout} s (log: {log})") from None
        except FileNotFoundError as e:
            raise FlowError(f"{step}: cannot run {cmd[0]}: {e}") from None
    return p.returncode, time.time() - t0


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


def finish(t, top, gds, lef):
    """Save, erase the labels inside generated device cells (they become extra nets/pins in LVS), Magic DRC
    count (printed as MAGICDRC n), write GDS and LEF, quit."""
    t("save")
    t(f"set kids [cellname list children {top}]")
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
