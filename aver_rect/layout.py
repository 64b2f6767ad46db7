"""Layout sign-off for every block (IHP SG13G2): build, DRC, LVS, own layout checks, area, extraction
(C-only and R+C), extracted re-simulation against every spec row, LEF, PNG.

The block's layout generator is data of the block: layout/<block>.py (Python writing Magic Tcl, built on the
shared pieces of aver_rect.magic), loaded here by path and keyed by block name. Everything block-specific
(top cell, expected devices, own checks) comes from that file and spec/<block>.yaml (cell netlist, area
limit, spec rows); nothing here names a block except the default.

    python -m aver_rect.layout <step> [--block NAME] [--gds FILE] [-j N]
    steps: build drc lvs ring checks area pex resim lef png all

`--gds FILE` signs off a GDS drawn elsewhere. Without it, every step uses build/layout/<block>/<top>.gds and
rebuilds it first when the generator, aver_rect/magic.py, the cell netlist(s) or the PDK's Magic files are
newer: a stale GDS is never signed off. Exit code 0 only when every check of the step passes.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, magic
from .corners import TEMPS_C, TYPICAL, Corner
from .magic import TECH, FlowError, Hung, run_tool
from .spec import load_spec, unmet_rows

LAYOUT_DIR = ROOT / "layout"
BUILD = ROOT / "build" / "layout"
SPEC_DIR = ROOT / "spec"
# The PDK's run_drc.py / run_lvs.py need a Python with klayout, docopt, pandas and PyYAML: the EDA image
# ships one; elsewhere `make venv` installs them into the kit's venv and this falls back to it.
KPY = magic.KPY
RUN_DRC = TECH / "klayout" / "tech" / "drc" / "run_drc.py"
RUN_LVS = TECH / "klayout" / "tech" / "lvs" / "run_lvs.py"
R_MERGE = 1.0                       # ohm: R+C pieces below this are merged before simulation (reduce_netlist)
DRC_THREADS = 2                     # run_drc.py --mp: processes of one DRC run (shared machine)
# Every deck process of run_drc.py runs KLayout with --density_thr threads (default: all cores). With 8 threads
# the deck segfaulted once and hung past 900 s once (CI, Dec 2026) where a run takes ~70 s; one thread each
# is as fast here (rectifier: 67.7 s wall with 1, 65.1 s with 8) and never hung.
DRC_DECK_THREADS = 1
# The deck as the kit runs it: every main table, the maximal deck and the antenna deck; density (fill) left out by
# the deck's own switch, since fill belongs to a finished tile. The tables a run must report are derived from
# the PDK's run_drc.py with these switches (drc_tables), never listed here.
DRC_DECK = ("--antenna", "--no_density")
# A DRC run has no limit on its wall time (a slow machine gives the same verdict, later). A run that writes not
# one line for DRC_STALL s is hung (the longest silence measured is the maximal deck, which logs nothing while it
# works: 4-12 s on the rectifier, 31 s on the hybrid, on a shared machine): it is killed with every process it
# started and run again, at most DRC_RERUNS times.
# A hung run never gives a verdict.
DRC_STALL = 600
DRC_RERUNS = 1
# Extracted re-simulation: the spec's conditions at these corners and temperatures
RESIM_PLAN = [(TYPICAL, list(TEMPS_C)), (Corner("ss", "wcs"), list(TEMPS_C)), (Corner("ff", "bcs"), list(TEMPS_C))]


# ================================================================ blocks
@dataclass
class Block:
    """One block's layout: its generator module, spec and where its outputs go."""
    name: str
    gen: object                 # the loaded layout/<block>.py module
    spec: object                # spec/<block>.yaml
    build: Path                 # build/layout/<block>/
    cells: list = field(default_factory=list)   # cell netlists (first: the top cell's)

    @property
    def top(self):
        return getattr(self.gen, "TOP", self.name)

    @property
    def gds(self):
        return self.build / f"{self.top}.gds"

    @property
    def lef(self):
        """The committed LEF view, beside the generator: <layout dir>/views/<block>.lef."""
        return Path(self.gen.__file__).parent / getattr(self.gen, "LEF", f"views/{self.name}.lef")

    @property
    def png(self):
        return ROOT / getattr(self.gen, "PNG", f"docs/img/{self.name}_layout.png")

    @property
    def devices(self):
        return dict(getattr(self.gen, "DEVICES", {}))

    @property
    def pins(self):
        """Pin order of the top cell's .subckt line (the bench connects by this order)."""
        return self.pins_of(self.top)

    def pins_of(self, subckt):
        return self._subckt(subckt, r"+(.*)$").group(1).split()

    def _subckt(self, subckt, rest, flags=0):
        """The first match of `.subckt <subckt>` followed by the pattern `rest` in the cell netlists."""
        for path in self.cells:
            m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s{rest}", path.read_text(), re.M | re.I | flags)
            if m:
                return m
        raise FlowError(f"{self.name}: no .subckt {subckt} in {[str(c) for c in self.cells]}")

    @property
    def extract_cell(self):
        """The layout cell that is extracted: the top, or the generator's EXTRACT_CELL, a cell the top only
        instantiates and ties (the hybrid's core: its auxiliary supply VA is a pin there, so that the bench can
        put its ammeter between VOUT and VA in the extracted netlist as in the schematic)."""
        return getattr(self.gen, "EXTRACT_CELL", self.top)

    def top_wrapper(self):
        """The top cell's own .subckt ... .ends text from the cell netlists (for an EXTRACT_CELL: the top holds
        nothing but that cell and its ties)."""
        return self._subckt(self.top, r".*?^\.ends\b.*?$", re.S).group(0)

    def deps(self):
        """Files the generated GDS depends on."""
        return [Path(self.gen.__file__), Path(magic.__file__), *self.cells, *magic.PDK_MAGIC_FILES,
                *magic.PDK_PCELL_FILES]


def load_block(name="rectifier", layout_dir=LAYOUT_DIR, build=None):
    """The block `name`: layout_dir/<name>.py (its generator) and spec/<name>.yaml."""
    path = Path(layout_dir) / f"{name}.py"
    if not path.is_file():
        have = sorted(p.stem for p in Path(layout_dir).glob("*.py"))
        raise FlowError(f"no layout generator {path} (generators: {', '.join(have) or 'none'})")
    mod_name = f"aver_rect_layout_{name}_{abs(hash(str(path.resolve())))}"
    spec_ = importlib.util.spec_from_file_location(mod_name, path)
    gen = importlib.util.module_from_spec(spec_)
    sys.modules[mod_name] = gen
    spec_.loader.exec_module(gen)
    spec = load_spec(SPEC_DIR / f"{name}.yaml")
    cells = [ROOT / c for c in getattr(gen, "CELLS", [spec.cell])]
    return Block(name, gen, spec, Path(build or BUILD / name), cells)


def _block(block):
    return block if isinstance(block, Block) else load_block(block)


# ================================================================ build and staleness
def stale(block):
    """Why the block's GDS must be rebuilt: [] when it exists and is newer than every dependency."""
    block = _block(block)
    if not block.gds.exists():
        return [f"{block.gds} does not exist"]
    t = block.gds.stat().st_mtime
    return [f"{p} is newer than {block.gds.name}" for p in block.deps() if p.exists() and p.stat().st_mtime > t]


def build(block):
    """Run the block's generator with Magic; writes build/layout/<block>/<top>.gds and the LEF view.

    Returns {gds, lef, magic_drc, seconds}. The GDS is replaced only after a good build."""
    block = _block(block)
    t0 = time.time()
    work = block.build / "magic"
    if work.exists():          # a stale top .mag in the folder produced empty device cells once
        shutil.rmtree(work)
    work.mkdir(parents=True)
    t = block.gen.draw(work)
    magic.finish(t, block.top, f"{block.top}.gds", f"{block.top}.lef",
                 keep=[block.extract_cell] if block.extract_cell != block.top else [])
    log = magic.run_magic("build", t.text(), work, block.name)
    g = work / f"{block.top}.gds"
    if not g.exists() or g.stat().st_size < 1000:
        raise FlowError(f"build: magic wrote no GDS (log: {work / (block.name + '.log')})")
    m = re.search(r"^MAGICDRC (\d+)", log, re.M)
    if block.extract_cell != block.top:
        _core_pins_on_pin_purpose(block, g)
    os.replace(shutil.copy(g, block.build / f".{block.top}.gds.tmp"), block.gds)
    block.lef.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(work / f"{block.top}.lef", block.lef)
    return {"gds": str(block.gds), "lef": str(block.lef), "magic_drc": int(m.group(1)) if m else None,
            "seconds": round(time.time() - t0, 1)}


CORE_PIN_TEXTS = r"""
core = ly.cell(CORE)
moved = []
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 25:
        continue
    for s in list(core.shapes(li).each()):
        if s.is_text() and s.text_string in ONLY_CORE:
            moved.append([s.text_string, info.layer])
            core.shapes(ly.layer(info.layer, 2)).insert(s.text)
            core.shapes(li).erase(s)
ly.write(GDS)
print("RESULT " + json.dumps({"moved": moved}))
"""


def _core_pins_on_pin_purpose(block, gds):
    """A pin of EXTRACT_CELL that the top ties to another net (the hybrid's VA, tied to VOUT) keeps its text only on
    the pin purpose (datatype 2): the PDK LVS, flat, names nets from the text purpose (25) alone, so the tied net
    carries the top's name only; Magic reads text on the pin purpose as a port of the core, which its extraction
    needs."""
    only = sorted(set(block.pins_of(block.extract_cell)) - set(block.pins))
    res = kpy("build-core-pins", f"CORE = {block.extract_cell!r}\nONLY_CORE = {only!r}\n" + CORE_PIN_TEXTS,
              Path(gds).with_suffix(".pins.log"), gds=gds)
    if sorted(n for n, _ in res["moved"]) != only:
        raise FlowError(f"build: {block.extract_cell} should carry one text of each of {only}, found {res['moved']}")


def ensure_gds(block, gds=None, progress=print):
    """The GDS a step signs off: `gds` when given (must exist), else the block's own, rebuilt when stale."""
    block = _block(block)
    if gds is not None:
        gds = Path(gds).resolve()
        if not gds.is_file():
            raise FlowError(f"GDS {gds} does not exist")
        return gds
    why = stale(block)
    if why:
        progress(f"{block.name}: rebuilding the GDS: {why[0]}" + (f" (+{len(why) - 1} more)" if len(why) > 1 else ""))
        build(block)
    return block.gds


# ================================================================ KLayout helpers
GDS_PRELUDE = """
ly = kdb.Layout(); ly.read(GDS)
top = ly.top_cell()
dbu = ly.dbu
def reg(l, d):
    li = ly.find_layer(l, d)
    return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()
"""


def kpy(step, code, log, timeout=180, gds=None):
    """Run a KLayout-Python snippet (kdb and json imported); it prints one line 'RESULT {json}'.
    With `gds`, the snippet starts with GDS (path), ly, top (its top cell), dbu and reg(layer, datatype)
    (the merged flat Region of a layer) defined."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    script = log.with_suffix(".py")
    prelude = f"GDS = {str(gds)!r}\n" + GDS_PRELUDE if gds is not None else ""
    script.write_text("import klayout.db as kdb, json\n" + prelude + code)
    rc, _ = run_tool(step, [KPY, str(script)], log, log.parent, timeout)
    m = re.search(r"^RESULT (.*)$", log.read_text(errors="replace"), re.M)
    if rc != 0 or not m:
        raise FlowError(f"{step}: klayout python failed rc={rc} (log: {log})")
    return json.loads(m.group(1))


def _fresh(d):
    d = Path(d)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _run_dir(block, gds, step):
    """build/layout/<block>/<step>/<gds stem>: runs on different GDS files never share a folder."""
    return block.build / step / Path(gds).stem


# ================================================================ DRC
DECK_TABLES = r"""
import logging, sys
logging.disable(logging.CRITICAL)
sys.path.insert(0, str(RUN_DRC.parent))
import run_drc
sys.argv = [str(RUN_DRC), "--path=deck.gds", "--topcell=deck"] + SWITCHES
a = run_drc.parse_args()
tables = list(a.table) or run_drc.get_list_of_tables(RUN_DRC.parent, run_drc.generate_klayout_switches(a, a.path))
# the decks beside the main tables, each switched as run_drc.run_parallel_run switches it
decks = [] if a.table else [d for d, on in (("antenna", a.antenna), ("density", not a.no_density),
                                            ("sg13g2_maximal", not a.disable_extra_rules)) if on]
print("RESULT " + json.dumps({"tables": tables, "decks": decks}))
"""


def drc_tables(switches, log):
    """The rule tables a run_drc.py --mp run with `switches` runs, as the PDK's run_drc.py builds its list (its
    own parse_args, generate_klayout_switches and get_list_of_tables on the deck's rule_decks folders; antenna /
    density / maximal switched as it switches them). Returns {table: deck file}."""
    r = kpy("drc-tables", f"from pathlib import Path\nRUN_DRC = Path({str(RUN_DRC)!r})\n"
            f"SWITCHES = {list(switches)!r}\n" + DECK_TABLES, log)
    return {**{t: RUN_DRC.parent / "ihp-sg13g2.drc" for t in r["tables"]},
            **{d: RUN_DRC.parent / "rule_decks" / f"{d}.drc" for d in r["decks"]}}


def _drc_evidence(rd, stem, top, tables, text):
    """What the run's own files say of each rule table: {table: problem} for every table in `tables` that did
    not run to its end, and the run_drc.py errors that name no table. A table ran when its KLayout log exists
    (the deck opens it first), its process did not fail (run_drc.py logs '<table> generated an exception' for
    a non-zero exit or a kill) and, where its deck ends by logging 'completed in', that line is there."""
    died = {}
    for t, why in re.findall(r"\|\s*ERROR\s*\|\s*(\S+) generated an exception: (.*)", text):
        m = re.search(r"non-zero exit status -?\d+|Signals\.\w+|timed out", why)
        died[t] = m.group(0) if m else why[:160]
    problems = {t: f"died ({why})" for t, why in died.items()}
    for t, deck in tables.items():
        tl = rd / f"{stem}_{top}_{t}.log"
        if t in problems:
            continue
        if not tl.exists():
            problems[t] = "not run (no log of its own: switched off or never started)"
        elif "completed in" in deck.read_text(errors="replace") and \
                not re.search(r"DRC run for .* completed in", tl.read_text(errors="replace")):
            problems[t] = f"did not finish (no 'completed in' line in {tl.name})"
    verdict_block = re.compile(r"^=+$|KLayout DRC Check Failed|Violated rules are|generated an exception")
    other = [m.strip() for m in re.findall(r"\|\s*ERROR\s*\|(.*)", text) if not verdict_block.search(m.strip())]
    return problems, other


def drc(block, gds=None, run_dir=None, stall=DRC_STALL, deck_switches=()):
    """The PDK's KLayout DRC, run as DRC_DECK says: every main table + maximal + antenna, density excluded by the
    deck's --no_density. deck_switches: further run_drc.py switches for this run.

    A verdict comes only from a complete run: every table of the full deck (drc_tables(DRC_DECK)) ran to its end
    and its report was merged (the per-table KLayout logs, run_drc.py's own log and its merged report are the
    evidence); run_drc.py's verdict line, its exit code and the merged report must agree. Anything else raises
    FlowError naming the tables: a table that died (crash, out-of-memory kill), did not finish or was switched
    off by a deck switch. A hung run (no output for `stall` s) is killed with all its processes and re-run, at
    most DRC_RERUNS times; the result says so. Returns {ok, errors, rules {name: count}, tables, message, ...}."""
    block = _block(block)
    gds = Path(ensure_gds(block, gds)).resolve()
    rd = Path(run_dir or _run_dir(block, gds, "drc"))
    log = rd / "run_drc.log"
    cmd = [KPY, str(RUN_DRC), f"--path={gds}", f"--topcell={block.top}", f"--run_dir={rd}", *DRC_DECK,
           f"--mp={DRC_THREADS}", f"--density_thr={DRC_DECK_THREADS}", *deck_switches]
    hung = []
    while True:
        try:
            rc, dt = run_tool("drc", cmd, log, _fresh(rd), None, slots=DRC_THREADS, stall=stall)
            break
        except Hung as e:
            hung.append(str(e))
            if len(hung) > DRC_RERUNS:
                raise FlowError(f"drc: no verdict: {len(hung)} runs hung, the last with no output for {stall} s "
                                f"(log: {log})") from None
            print(f"drc: run {len(hung)} hung ({e}); run again", flush=True)
    text = log.read_text(errors="replace")
    tables = drc_tables(DRC_DECK, rd / "tables.log")
    problems, other = _drc_evidence(rd, gds.stem, block.top, tables, text)
    if problems or other:
        by = {}
        for t, p in sorted(problems.items()):
            by.setdefault(p, []).append(t)
        raise FlowError("drc: no verdict, the run is not the full deck: "
                        + "; ".join([f"rule table{'s' if len(ts) > 1 else ''} {', '.join(ts)} {p}" for p, ts in by.items()]
                                    + [f"run_drc.py: {o}" for o in other]) + f" (log: {log})")
    passed = "KLayout DRC Check Passed" in text
    m = re.search(r"Violated rules are : (\{.*\})", text)
    full = rd / f"{gds.stem}_{block.top}_full.lyrdb"
    left = sorted(str(d) for d in rd.glob("*.lyrdb") if d != full)
    if passed == bool(m) or rc != (0 if passed else 1) or not full.exists() or left:
        raise FlowError(f"drc: no verdict: run_drc.py exit {rc}, verdict line "
                        f"{'both' if passed and m else 'Passed' if passed else 'Violated' if m else 'missing'}, "
                        f"merged report {'present' if full.exists() else 'missing'}, unmerged reports {left} "
                        f"(log: {log})")
    code = f"""
import klayout.rdb as rdb, collections
cnt = collections.Counter()
db = rdb.ReportDatabase("drc"); db.load({str(full)!r})
for it in db.each_item():
    cnt[db.category_by_id(it.category_id()).name()] += 1
print("RESULT " + json.dumps(dict(cnt)))
"""
    rules = kpy("drc-count", code, rd / "count.log")
    said = set() if passed else set(re.findall(r"'([^']*)'", m.group(1)))
    if said != set(rules):
        raise FlowError(f"drc: no verdict: run_drc.py names {sorted(said)}, its merged report holds "
                        f"{sorted(rules)} (log: {log})")
    n = sum(rules.values())
    return {"ok": n == 0, "errors": n, "rules": rules, "gds": str(gds), "rc": rc, "seconds": round(dt, 1),
            "tables": sorted(tables), "reports": [str(full)], "log": str(log), "retried": "; ".join(hung) or None,
            "message": ("0 violations" if n == 0 else "violations: " + ", ".join(f"{k} x{v}" for k, v in rules.items()))
            + f" ({len(tables)} rule tables, every one reported)"}


# ================================================================ LVS
def _num(v):
    m = re.match(r"([-+\d.eE]+)([a-zA-Z]*)", v)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(m.group(1)) * (scale[m.group(2).lower()[:1]] if m.group(2) else 1)


def make_cdl(cells, out):
    """CDL for the PDK LVS from our cell netlists: X..sg13_hv_* -> M (W total, L, ng), X..cap_cmim -> C (w, l, m),
    X..rhigh/rppd/rsil -> R (w, l; 3 terminals), X..isolbox -> D (a, p; private I net, see below); X calls of
    subckts defined in `cells` stay subckt calls; dot cards other than .subckt / .ends are dropped."""
    texts = [Path(c).read_text() for c in cells]
    subckts = {m.lower() for t in texts for m in re.findall(r"^\.subckt\s+(\S+)", t, re.M | re.I)}
    lines = []
    for spice, text in zip(cells, texts):
        for raw in text.splitlines():
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            tok = s.split()
            if tok[0].lower() in (".subckt", ".ends"):
                lines.append(s)
                continue
            if tok[0].startswith("."):          # .include / .param ...: the CDL holds every cell already
                continue
            params = {k.lower(): v for k, v in (p.split("=") for p in tok if "=" in p)}
            nodes = [p for p in tok[1:] if "=" not in p]
            model = nodes.pop()
            if model.startswith("sg13_") and "mos" in model:
                ng = int(params.get("ng", params.get("nf", "1")))
                lines.append(f"M{tok[0][1:]} {' '.join(nodes)} {model} W={_num(params['w']) * 1e6:g}u "
                             f"L={_num(params['l']) * 1e6:g}u ng={ng}")
            elif model.startswith("cap_"):
                lines.append(f"C{tok[0][1:]} {' '.join(nodes)} {model} w={_num(params['w']) * 1e6:g}u "
                             f"l={_num(params['l']) * 1e6:g}u m={int(params.get('m', '1'))}")
            elif model in ("rhigh", "rppd", "rsil"):
                # three terminals (a, b, substrate); series segments are combined by the PDK deck
                lines.append(f"R{tok[0][1:]} {' '.join(nodes)} {model} w={_num(params['w']) * 1e6:g}u "
                             f"l={_num(params['l']) * 1e6:g}u")
            elif model == "isolbox":
                # the PDK deck extracts isolbox with terminals S (isolated p-well), I (nBuLay), Bn (substrate)
                # and a = w*l, p = 2(w+l) of its Recog.diode ring; it connects nBuLay to nothing else, so its
                # I terminal is a net of its own in the layout: the schematic's I net (NWell ring bias) is
                # replaced by a private net here, and the block checks its bias itself (e.g. cascade's vout_tie)
                w, l = _num(params["w"]) * 1e6, _num(params["l"]) * 1e6
                lines.append(f"D{tok[0][1:]} {nodes[0]} {tok[0]}_nbl {nodes[2]} isolbox a={w * l:.6g}p "
                             f"p={2 * (w + l):.6g}u")
            elif tok[0][0].upper() == "X" and model.lower() in subckts:
                lines.append(s)
            else:
                raise FlowError(f"cdl: unsupported element in {spice}: {s}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def mos_fingers(cdl, top):
    """Every MOS of the cell `top` in the CDL the LVS reads (make_cdl), sub-cell instances walked, by the name the
    PDK LVS gives it (the M / X prefix of each level dropped, levels joined by '.', upper case: S1.MN1 for MMN1 in
    instance XS1): {name: (ng, W of the element in um)}."""
    subs, cur = {}, None
    for line in Path(cdl).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            cur = subs.setdefault(tok[1].lower(), [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None and tok[0][0].upper() in "MX":
            cur.append(tok)
    out = {}

    def walk(cell, prefix):
        for tok in subs.get(cell.lower(), []):
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
            name = prefix + tok[0][1:].upper()
            if tok[0][0].upper() == "X":
                walk([t for t in tok if "=" not in t][-1], name + ".")
            else:
                out[name] = (int(params.get("ng", "1")), round(_num(params["w"]) * 1e6, 6))
    walk(top, "")
    return out


def port_order(cell, have, want):
    """[] when the .subckt line's ports `have` are the declared pins `want` in their order (SPICE: any case); else
    one message naming the ports that are missing, extra or moved, each moved one with its place in both."""
    H, W = [p.upper() for p in have], [p.upper() for p in want]
    if H == W:
        return []
    parts = []
    missing = [p for p in want if p.upper() not in H]
    extra = [p for p in have if p.upper() not in W]
    moved = [p for p in want if p.upper() in H and H.index(p.upper()) != W.index(p.upper())]
    if moved:
        parts.append(" and ".join(moved) + " moved (" + "; ".join(
            f"{p} is port {H.index(p.upper()) + 1} of the cell, pin {W.index(p.upper()) + 1} of the block"
            for p in moved) + ")")
    if missing:
        parts.append(f"no port {' '.join(missing)}")
    if extra:
        parts.append(f"port(s) {' '.join(extra)} not among the block's pins")
    return [f"port order: .subckt {cell} {' '.join(have)}, the block's pins (spec) are {' '.join(want)}: "
            + "; ".join(parts)]


def port_problems(block):
    """Each cell of the spec's `pins` whose .subckt line in the block's cell netlists lists other ports or another
    order: the PDK deck pairs pins by name and cannot see it; every user binds them by position."""
    probs = []
    for cell, want in block.spec.pins.items():
        try:
            have = block.pins_of(cell)
        except FlowError as e:
            probs.append(f"port order: {e}")
            continue
        probs += port_order(cell, have, want)
    return probs


LVS_READ = r"""
lvs = kdb.LayoutVsSchematic(); lvs.read(LVSDB)
xref = lvs.xref()
S = kdb.NetlistCrossReference
NAMES = {S.Match: "Match", S.NoMatch: "NoMatch", S.Mismatch: "Mismatch", S.MatchWithWarning: "MatchWithWarning",
         S.Skipped: "Skipped", S.None_: "None"}
def st(s):
    return NAMES.get(s, str(s))
def nm(o):
    return None if o is None else o.name
def dev(d):
    if d is None:
        return None
    pars = {p.name: round(d.parameter(p.name), 6) for p in d.device_class().parameter_definitions()
            if d.parameter(p.name)}
    return {"name": d.expanded_name(), "class": d.device_class().name, "params": pars}
out = {"circuits": [], "nets": [], "devices": [], "pins": [], "fingers": []}
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    out["circuits"].append([nm(a), nm(b), st(cp.status())])
    for np in xref.each_net_pair(cp):
        out["nets"].append([nm(np.first()), nm(np.second()), st(np.status())])
    for dp in xref.each_device_pair(cp):
        if dp.status() != S.Match:
            out["devices"].append([dev(dp.first()), dev(dp.second()), st(dp.status())])
        da, db = dp.first(), dp.second()
        if da is not None and db is not None and "mos" in da.device_class().name.lower():
            # the deck extracts one device per gate (finger) and combines parallel ones: the fingers of a layout
            # device are itself and the abstracts combined into it
            out["fingers"].append([da.expanded_name(), db.expanded_name(), db.device_class().name,
                                   1 + len(list(da.each_combined_abstract())), round(da.parameter("W"), 6),
                                   round(db.parameter("W"), 6)])
    for pp in xref.each_pin_pair(cp):
        pa, pb = pp.first(), pp.second()
        out["pins"].append([pa.name() if pa else None, pb.name() if pb else None, st(pp.status()),
                            nm(a.net_for_pin(pa)) if pa is not None and a is not None else None,
                            nm(b.net_for_pin(pb)) if pb is not None and b is not None else None])
print("RESULT " + json.dumps(out))
"""
LOG_ENTRY = re.compile(r"M\(([EWI])\s+B\('((?:[^'\\]|\\.)*)'\)")


def finger_problems(res, fingers):
    """Each MOS pair whose finger count differs: the layout's (gates combined into the device) against the
    schematic's, W / (W per finger of the named device's ng) (its ng, or the sum over parallel devices the deck
    combined); `fingers` is mos_fingers() of the CDL."""
    probs = []
    for lay, sch, cls, n_lay, w_lay, w_sch in res["fingers"]:
        if sch.upper() not in fingers:
            probs.append(f"device {sch} ({cls}): not a MOS of the cell netlists, its finger count cannot be read")
            continue
        ng, w = fingers[sch.upper()]
        per = w / ng
        n_sch = w_sch / per
        if abs(n_sch - round(n_sch)) > 1e-6:
            probs.append(f"device {sch} ({cls}): W {w_sch:g} is not a whole number of fingers of {per:g} um "
                         f"(ng={ng} in the cell netlist)")
        elif n_lay != round(n_sch):
            probs.append(f"device {sch} ({cls}) vs layout {lay}: fingers (ng) layout {n_lay} vs schematic "
                         f"{round(n_sch)} (ng={ng} in the cell netlist; W per finger layout {w_lay / n_lay:g} vs "
                         f"schematic {per:g} um)")
    return probs


def lvs_problems(res, top, fingers):
    """Every reason the LVS fails, each naming what is wrong (pin, net, device and its sizes and finger count;
    fingers: mos_fingers() of the CDL)."""
    probs = []
    if not res["circuits"]:
        probs.append("no circuit pair in the lvsdb")
    for a, b, s in res["circuits"]:
        if s != "Match" or (a or "").lower() != (b or "").lower():
            probs.append(f"circuit {a} (layout) vs {b} (schematic): {s}")
    paired = {(a or "").upper(): (b or "").upper() for a, b, _ in res["nets"] if a}
    layout_pins = {(a or "").upper() for a, *_ in res["pins"] if a}
    for a, b, s, net_a, _ in res["pins"]:
        if b is None:
            # a layout label on the pin layer without a schematic pin: allowed only as the name of the
            # schematic net it sits on (X, Y: internal net names; C.GN1: net GN1 of a sub-cell instance XC,
            # as the LVS names the nets of the sub-cells it flattens); anything else is a stray pin
            sch = paired.get((net_a or "").upper(), "")
            if (net_a or "").upper() != a.upper() or (sch != a.upper() and not sch.endswith("." + a.upper())):
                probs.append(f"layout pin {a} has no schematic pin (stray or misnamed label)")
        elif a is None:
            probs.append(f"pin {b}: no layout pin on its net (label missing, or on a floating pad)"
                         + (f"; a label {b} exists but is not on the net of the schematic pin" if b.upper() in layout_pins else ""))
        elif a.upper() != b.upper():
            probs.append(f"pin {b}: the layout pin on its net is labelled {a} (swapped or misnamed pin label)")
        elif s != "Match":
            probs.append(f"pin {b}: {s}")
    for a, b, s in res["nets"]:
        if s != "Match":
            probs.append(f"net {a} (layout) vs {b} (schematic): {s}")
    for a, b, s in res["devices"]:
        if a and b:
            diff = {k: (a["params"].get(k), v) for k, v in b["params"].items() if a["params"].get(k) != v}
            sizes = ", ".join(f"{k} layout {x:g} vs schematic {y:g}" for k, (x, y) in diff.items()
                              if x is not None and y is not None)
            probs.append(f"device {b['name']} ({b['class']}) vs layout {a['name']}: {s}" + (f": {sizes}" if sizes else ""))
        else:
            d = a or b
            side = "layout only" if a else "schematic only"
            probs.append(f"device {d['name']} ({d['class']} {d['params']}): {side}, {s}")
    probs += finger_problems(res, fingers)
    for kind, text in res["log"]:
        if kind == "E":
            probs.append(f"lvsdb error: {text}")
    if res["outcome"] is None:
        probs.append("the PDK run's log holds no outcome line (crashed or interrupted run)")
    elif "FAIL" in res["outcome"].upper() or "PASS" not in res["outcome"].upper():
        probs.append(f"the PDK run's own outcome: {res['outcome']}")
    return probs


def lvs(block, gds=None, run_dir=None, timeout=300):
    """The PDK's KLayout LVS against the block's cell netlist(s), read from the lvsdb AND the run log.

    ok only when each cell of the spec's `pins` lists them in that order on its .subckt line (port_problems:
    the deck pairs pins by name, every user of the cell binds them by position), every circuit pair is Match,
    every pin pair matched by name, no net/device mismatch (device sizes W, L, cap w/l/m), every MOS has the
    schematic's finger count (ng; the deck combines fingers and compares total W only), no error entry in the
    lvsdb and the PDK run's outcome is PASS.
    Returns {ok, problems [str], outcome, circuits, pins, nets, devices, fingers, log, lvsdb, ...}. A crash, a
    timeout or a missing lvsdb raises FlowError."""
    block = _block(block)
    gds = ensure_gds(block, gds)
    rd = _fresh(run_dir or _run_dir(block, gds, "lvs"))
    cdl = make_cdl(block.cells, rd / f"{block.top}.cdl")
    log = rd / "run_lvs.log"
    rc, dt = run_tool("lvs", [KPY, str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={block.top}",
                              f"--run_dir={rd}"], log, rd, timeout)
    dbs = sorted(rd.glob("*.lvsdb"))
    if not dbs:
        raise FlowError(f"lvs: no .lvsdb written rc={rc} (log: {log})")
    res = kpy("lvs-read", f"LVSDB = {str(dbs[0])!r}\n" + LVS_READ, rd / "read.log")
    text = log.read_text(errors="replace")
    m = re.findall(r"Outcome\s*\|\s*(.*?)\s*\|", text)
    res["outcome"] = m[-1] if m else None
    res["log"] = [(k, v.replace("\\'", "'")) for k, v in LOG_ENTRY.findall(dbs[0].read_text(errors="replace"))]
    res["problems"] = port_problems(block) + lvs_problems(res, block.top, mos_fingers(cdl, block.top))
    if rc != 0:
        res["problems"].append(f"run_lvs.py exited {rc}")
    res.update(ok=not res["problems"], gds=str(gds), rc=rc, seconds=round(dt, 1), lvsdb=str(dbs[0]),
               run_log=str(log), cdl=str(cdl))
    res["match"] = res["ok"]
    res["message"] = ("match (port order as the spec's pins, circuits, pins by name, nets, devices, W/L and finger "
                      "count, cap w/l/m; PDK outcome PASS)") if res["ok"] \
        else "; ".join(res["problems"])
    return res


# ================================================================ own layout checks
RING_CODE = r"""
act, gatpoly, psd, nw, cont = reg(1, 0), reg(5, 0), reg(14, 0), reg(31, 0), reg(6, 0)
# taps: Activ not under poly; p-tap = Activ & pSD outside the n-well; n-tap = Activ in the n-well, not pSD
gates = act & gatpoly
tap_act = act - gatpoly
ptap = (tap_act & psd) - nw
ntap = (tap_act & nw) - psd
res = {"rings": [], "outside": []}
# a guard ring is a contacted tap polygon with a hole (a closed loop)
def rings_of(r, kind):
    out = []
    for p in r.each():
        if p.holes() > 0 and not (kdb.Region(p) & cont).is_empty():
            out.append(p)
            res["rings"].append({"kind": kind, "bbox": str(p.bbox().to_dtype(ly.dbu)), "holes": p.holes()})
    return out
def inside(rings):
    r = kdb.Region()
    for p in rings:
        r.insert(kdb.Polygon(list(p.each_point_hull())))
    return r
inside_p, inside_n = inside(rings_of(ptap, "ptap")), inside(rings_of(ntap, "ntap"))
nmos_g, pmos_g = gates - nw, gates & nw
for kind, g, ins in (("nmos", nmos_g, inside_p), ("pmos", pmos_g, inside_n)):
    for p in g.each():
        if not (kdb.Region(p) - ins).is_empty():
            res["outside"].append([kind, str(p.bbox().to_dtype(ly.dbu))])
res["nmos_gates"], res["pmos_gates"] = nmos_g.count(), pmos_g.count()
print("RESULT " + json.dumps(res))
"""


def ring(block, gds=None):
    """Own guard-ring check: a closed, contacted p-tap ring around every NMOS gate and a closed n-tap ring
    (in n-well) around every PMOS gate; the gate counts must be the generator's DEVICES."""
    block = _block(block)
    gds = ensure_gds(block, gds)
    res = kpy("ring", RING_CODE, _run_dir(block, gds, "ring") / "ring.log", gds=gds)
    want = {k: sum(n for m, n in block.devices.items() if k in m) for k in ("nmos", "pmos")}
    probs = [f"{len(res['outside'])} gate(s) outside a guard ring: "
             + ", ".join(f"{k} at {b}" for k, b in res["outside"][:4])] if res["outside"] else []
    for k in ("nmos", "pmos"):
        if res[f"{k}_gates"] != want[k]:
            probs.append(f"{res[f'{k}_gates']} {k} gates, the generator draws {want[k]}")
    if want["nmos"] and not any(r["kind"] == "ptap" for r in res["rings"]):
        probs.append("no closed p-tap ring")
    if want["pmos"] and not any(r["kind"] == "ntap" for r in res["rings"]):
        probs.append("no closed n-tap ring")
    res.update(ok=not probs, problems=probs, gds=str(gds),
               message="; ".join(probs) or f"{len(res['rings'])} rings, every gate inside its ring")
    return res


def block_checks(block, gds=None):
    """The block's own checks (generator's CHECKS): {name: {ok, message, ...}}."""
    block = _block(block)
    gds = ensure_gds(block, gds)
    out = {}
    for name, code in getattr(block.gen, "CHECKS", {}).items():
        r = kpy(f"check-{name}", code, _run_dir(block, gds, "checks") / f"{name}.log", gds=gds)
        if "ok" not in r or "message" not in r:
            raise FlowError(f"check {name} of {block.name}: result lacks ok/message: {r}")
        out[name] = r
    return out


def area(block, gds=None):
    """Bounding box area of the top cell against the spec row `area` (the limit lives in the spec only)."""
    block = _block(block)
    gds = ensure_gds(block, gds)
    code = """
b = top.dbbox()
print("RESULT " + json.dumps({"w_um": b.width(), "h_um": b.height(), "mm2": b.width()*b.height()*1e-6}))
"""
    res = kpy("area", code, _run_dir(block, gds, "area") / "area.log", gds=gds)
    row = block.spec.row("area")
    res.update(limit_mm2=row.limit["max"], brief_mm2=row.brief.get("max"), ok=row.passes(res["mm2"]), gds=str(gds))
    res["message"] = (f"{res['mm2']:.4f} mm2 ({res['w_um']:.1f} x {res['h_um']:.1f} um), limit <= "
                      f"{row.limit['max']:g} mm2: {'PASS' if res['ok'] else 'FAIL'}")
    return res


# ================================================================ extraction
def _normalise(block, netlist, subckt):
    """Rename the extracted subckt to the extracted cell (the top, or EXTRACT_CELL) with the cell netlist's pin
    order (a port list is only names: reordering is exact; extra ports Magic made of labelled internal nets are
    dropped from it)."""
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+(.*(?:\n\+.*)*)$", text, re.M | re.I)   # + continues
    if not m:
        raise FlowError(f"extract: no .subckt {subckt} in {netlist}")
    name = block.extract_cell
    pins, want = m.group(1).replace("\n+", " ").split(), block.pins_of(name)
    missing = [p for p in want if p not in pins]
    if missing:
        raise FlowError(f"extract: extracted subckt has no port(s) {missing} (ports {pins}; {netlist})")
    text = text[:m.start()] + f".subckt {name} {' '.join(want)}" + text[m.end():]
    text = re.sub(rf"^\.ends\s+{re.escape(subckt)}\b", f".ends {name}", text, flags=re.M | re.I)
    netlist.write_text(text)
    return pins


def _wrap(block, netlist):
    """An extracted EXTRACT_CELL becomes the block's cell: the top's own subckt (cell netlist) appended."""
    if block.extract_cell != block.top:
        p = Path(netlist)
        p.write_text(p.read_text().rstrip("\n") + f"\n* the top cell: {block.extract_cell} and its ties, as the cell "
                     f"netlist draws it\n{block.top_wrapper()}\n")


def extract(block, gds=None, mode="c", work=None):
    """Magic extraction of a flattened copy of a GDS. mode "c": devices + parasitic C (coupling included);
    mode "rc": the same + wire resistance (`extresist` on every net).

    Returns {netlist, mode, ports, stats, seconds}."""
    block = _block(block)
    gds = ensure_gds(block, gds)
    work = _fresh(work or _run_dir(block, gds, f"pex_{mode}"))
    (work / "ext").mkdir()
    top, core = block.top, block.extract_cell
    out = f"{top}_{mode}.spice"
    cell = f"{core}_flat"       # both on a flattened copy: the same parasitic C, R+C adds only the wiring R
    body = [f"load {core}", f"flatten {cell}", f"load {cell}", "select top cell", "extract path ext"]
    if mode == "c":
        body += ["extract all"]
    elif mode == "rc":
        body += ["extract do resistance", "extract all", "extresist tolerance 1", "extresist all",
                 "ext2spice extresist on"]
    else:
        raise ValueError(f"extract mode {mode!r}: c or rc")
    # `short resistor`: ports shorted in the layout stay ports, joined by a 0-ohm resistor
    script = "\n".join([f"gds read {Path(gds).resolve()}", *body, "ext2spice lvs", "ext2spice short resistor",
                        "ext2spice cthresh 0", f"ext2spice -p ext -o {out}", "quit -noprompt"]) + "\n"
    t0 = time.time()
    log = magic.run_magic(f"extract-{mode}", script, work, "extract")
    netlist = work / out
    if not netlist.exists():
        raise FlowError(f"extract-{mode}: magic wrote no netlist (log: {work / 'extract.log'})")
    ports = _normalise(block, netlist, cell)
    res = {"netlist": str(netlist), "mode": mode, "gds": str(gds), "ports": ports,
           "seconds": round(time.time() - t0, 1), "stats": netlist_stats(netlist, block)}
    red, merged = reduce_netlist(netlist, work / f"{top}_{mode}_sim.spice", R_MERGE if mode == "rc" else 0.0)
    _wrap(block, netlist)
    _wrap(block, red)
    res.update(sim_netlist=str(red), reduced=merged, stats_sim=netlist_stats(red, block))
    m = re.findall(r"Nets extracted: (\d+)", log)
    if mode == "rc":
        total = re.findall(r"Total Nets: (\d+)", log)
        res["nets_resistance"] = f"{m[-1]}/{total[-1]}" if m and total else "unknown"
    return res


def reduce_netlist(netlist, out, r_min=0.0):
    """Simulation copy of an extracted netlist, exact but for the resistors below r_min ohm:
    * nodes joined by a resistor below r_min are merged (a short: the pieces between them are dropped, their
      capacitances add up). Magic's extresist writes hundreds of milliohm pieces (plate straps, via arrays)
      whose femtosecond time constants only slow the transient down. Two named nodes (ports shorted in the
      layout) are never merged; a merged node keeps its plain name (X, VOUT) when it has one.
    * devices with the same model, parameters and nodes (the 30 plates of a cap array, fingers on the same
      nodes) become one instance with their m summed, parallel R / C one element: exact.
    Returns (out, {"merged_nodes", "merged_devices"})."""
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    def rank(n):
        return ("." in n, len(n), n)      # plain names first
    merged = 0
    for tok in (ln.split() for ln in lines):
        if tok and tok[0][0].upper() == "R" and len(tok) >= 4 and abs(_num(tok[3])) < r_min:
            a, b = find(tok[1]), find(tok[2])
            if a != b and ("." in a or "." in b):
                keep, drop = sorted((a, b), key=rank)
                parent[drop] = keep
                merged += 1
    out_lines, devices, passives = [], {}, {}
    for line in lines:
        tok = line.split()
        kind = tok[0][0].upper() if tok and not tok[0].startswith(("*", ".")) else ""
        if kind not in ("R", "C", "X"):
            out_lines.append(line)
            continue
        n_nodes = len([t for t in tok[1:] if "=" not in t]) - 1 if kind == "X" else 2
        nodes = [find(t) for t in tok[1:1 + n_nodes]]
        rest = tok[1 + n_nodes:]
        if kind in "RC" and nodes[0] == nodes[1]:
            continue                       # a piece inside one merged node
        if kind == "X":
            params = [t for t in rest if not t.lower().startswith("m=")]
            m = sum(_num(t[2:]) for t in rest if t.lower().startswith("m=")) or 1
            key = (tuple(nodes), tuple(params))
            if key in devices:
                devices[key][1] += m
                continue
            devices[key] = [len(out_lines), m, tok[0]]
            out_lines.append(None)
            continue
        key = (kind, *sorted(nodes))       # parallel R / C between the same two nodes: one element
        if key in passives:
            j, v = passives[key]
            passives[key] = (j, v + _num(rest[0]) if kind == "C" else 1 / (1 / v + 1 / _num(rest[0])))
            continue
        passives[key] = (len(out_lines), _num(rest[0]))
        out_lines.append([tok[0], *nodes])
    for (kind, *_), (j, v) in passives.items():
        out_lines[j] = " ".join(out_lines[j] + [f"{v:.6g}"])
    for (nodes, params), (i, m, name) in devices.items():
        out_lines[i] = " ".join([name, *nodes, *params] + ([f"m={m:g}"] if m != 1 else []))
    Path(out).write_text("\n".join(out_lines) + "\n")
    n_dev = sum(1 for t in (ln.split() for ln in lines) if t and t[0][0].upper() == "X")
    return Path(out), {"merged_nodes": merged, "merged_devices": n_dev - len(devices)}


def netlist_stats(netlist, block):
    """Device counts, and per net: R elements, the largest resistance from the net's own node to any node
    of the net, and the capacitance on the net (grounded + coupling, negative extracted caps counted)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    devices, res, caps = {}, {}, {}
    neg = 0
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".")):
            continue
        kind = tok[0][0].upper()
        if kind == "X":
            model = next((t for t in reversed(tok) if "=" not in t), "")
            m = next((_num(t[2:]) for t in tok if t.lower().startswith("m=")), 1)
            devices[model] = devices.get(model, 0) + int(m)
        elif kind == "R" and len(tok) >= 4:
            res.setdefault(_net(tok[1]), []).append((tok[1], tok[2], _num(tok[3])))
        elif kind == "C" and len(tok) >= 4:
            c = _num(tok[3])
            neg += c < 0
            for n in {_net(tok[1]), _net(tok[2])}:
                caps[n] = caps.get(n, 0.0) + c
    nets = {}
    for n in sorted(set(res) | set(caps)):
        nets[n] = {"r_elements": len(res.get(n, [])), "r_max_ohm": round(_r_max(n, res.get(n, [])), 2),
                   "c_fF": round(caps.get(n, 0.0) * 1e15, 2)}
    want = block.devices
    return {"devices": devices, "nets": nets, "negative_caps": neg,
            "devices_ok": all(devices.get(k, 0) == v for k, v in want.items()),
            "devices_expected": want}


def _net(node):
    """Net of an extracted node: Magic names them NET.t3 / NET.n12, KLayout-PEX NET.P0.pSD."""
    return node.split(".")[0].split("#")[0]


def _r_max(net, elems):
    """Largest effective resistance from the node named `net` (its port / label node) to any node."""
    import numpy as np
    if not elems:
        return 0.0
    nodes = sorted({a for a, b, _ in elems} | {b for a, b, _ in elems})
    ref = net if net in nodes else nodes[0]
    idx = {n: i for i, n in enumerate(n for n in nodes if n != ref)}
    g = np.zeros((len(idx), len(idx)))
    for a, b, r in elems:
        y = 1.0 / max(r, 1e-6)
        for p, q in ((a, b), (b, a)):
            if p in idx:
                g[idx[p], idx[p]] += y
                if q in idx:
                    g[idx[p], idx[q]] -= y
    if not idx:
        return 0.0
    # nodes not connected to the reference make g singular: leave them out (lstsq per node is overkill)
    try:
        z = np.linalg.inv(g)
    except np.linalg.LinAlgError:
        z = np.linalg.pinv(g)
    return float(max(z[i, i] for i in range(len(idx))))


# ================================================================ extracted re-simulation
def resim_plan(block, plan=None):
    """[(Corner, [temps])] of the re-simulation: `plan` when given; else the generator's own RESIM_PLAN (a block
    whose every point is dear); else the shared RESIM_PLAN and the spec's extremes, each at -40/27/125 C."""
    if plan is not None:
        return plan
    return getattr(block.gen, "RESIM_PLAN", None) or (
        RESIM_PLAN + [(c, list(TEMPS_C)) for c in block.spec.extremes if c not in dict(RESIM_PLAN)])


def plan_text(plan):
    """'tt/typ/typ at 27 °C, ss/wcs/typ at −40/27/125 °C, ...': a plan in the words the datasheet prints."""
    return ", ".join(f"{c.name} at {'/'.join(f'{t:g}' for t in ts)} °C".replace("-", "−") for c, ts in plan)


def resimulate(block, netlist, run_dir=None, n_jobs=None, progress=None, plan=None):
    """The one place a netlist (schematic or extracted) runs the block's benches for sign-off: every spec
    row, at the spec's conditions, over resim_plan(block, plan), through the shared engine (one model load per
    deck, every core busy).

    Returns (verdicts, results, run_dir); ngspice missing raises (never skipped)."""
    from . import engine
    block = _block(block)
    if shutil.which("ngspice") is None:
        raise FlowError("resimulate: ngspice is not on PATH: the extracted re-simulation cannot be skipped")
    run_dir = _fresh(Path(run_dir or BUILD / block.name / "resim" / Path(netlist).stem))
    run = engine.run(block.name, resim_plan(block, plan), n_jobs, run_dir, cell=netlist, extra=False,
                     progress=progress or (lambda s: None))
    return [v for v in run.verdicts if v.counts], run.results, run_dir


def compare(columns):
    """Per spec row, side by side: columns = {label: verdicts} (e.g. schematic, C, RC). Returns a list of
    {id, figure, unit, limit, <label>: {value, where, passed}, diff_<label>: value - first column's value}."""
    labels = list(columns)
    first = {v.row.id: v for v in columns[labels[0]]}
    rows = []
    for rid, v0 in first.items():
        row = {"id": rid, "figure": v0.row.figure, "unit": v0.row.unit, "limit": v0.row.limit}
        for lab in labels:
            v = next((x for x in columns[lab] if x.row.id == rid), None)
            row[lab] = None if v is None else {"value": v.value, "where": v.where, "passed": v.passed,
                                               "n_points": v.n_points}
            if lab != labels[0]:
                row[f"diff_{lab}"] = (None if v is None or v.value is None or v0.value is None
                                      else v.value - v0.value)
        row["passed"] = all(row[lab] is not None and row[lab]["passed"] for lab in labels)
        rows.append(row)
    return rows


def format_compare(rows, labels):
    """Text table of compare(): value and verdict per column, difference to the first, worst point of the last."""
    out = [f"{'row':<12}" + "".join(f"{lab:>22}" for lab in labels) + "".join(f"{'d ' + lab:>11}" for lab in labels[1:])
           + f"   worst point ({labels[-1]})"]
    for r in rows:
        def cell(lab):
            v = r[lab]
            val = "—" if v is None or v["value"] is None else f"{v['value']:.4g}"
            return f"{val} {r['unit']} {'PASS' if v and v['passed'] else 'FAIL'}".rjust(22)
        diffs = "".join(("—" if r[f"diff_{lab}"] is None else f"{r[f'diff_{lab}']:+.3g}").rjust(11) for lab in labels[1:])
        last = r[labels[-1]]
        out.append(f"{r['id']:<12}" + "".join(cell(lab) for lab in labels) + diffs + f"   {last['where'] if last else ''}")
    return "\n".join(out)


def extract_both(block, gds=None):
    """C-only and R+C extraction side by side: {c, rc, ok, message}."""
    with ThreadPoolExecutor(2) as ex:
        xc, xrc = ex.map(lambda m: extract(block, gds, m), ("c", "rc"))
    ok = xc["stats"]["devices_ok"] and xrc["stats"]["devices_ok"]
    msg = "" if ok else f"extracted devices {xc['stats']['devices']} / {xrc['stats']['devices']}, " \
                        f"the generator draws {xc['stats']['devices_expected']}"
    return {"c": xc, "rc": xrc, "ok": ok, "message": msg}


def pex(block, gds=None, n_jobs=None, run_dir=None, progress=print, plan=None):
    """Extraction (C-only and R+C) and the re-simulation of schematic, C and R+C against every spec row
    (over resimulate's plan, or `plan` [(Corner, [temps])], e.g. a short one in the tests).

    Returns {extract: {c, rc}, rows (compare()), verdicts {schematic, c, rc}, ok, failed [row/label], run_dir (each
    netlist's run folder run_dir/<label>, its every point in results.points.json)}."""
    block = _block(block)
    gds = ensure_gds(block, gds, progress)
    rd = Path(run_dir or _run_dir(block, gds, "resim"))
    x = extract_both(block, gds)
    xc, xrc = x["c"], x["rc"]
    nets = {"schematic": block.cells[0], "c": xc["sim_netlist"], "rc": xrc["sim_netlist"]}

    def sim(label):
        t0 = time.time()
        v, _, _ = resimulate(block, nets[label], rd / label, n_jobs, plan=plan)
        progress(f"{block.name}: {label} re-simulation, {len(v)} rows ({time.time() - t0:.0f} s)")
        return v
    with ThreadPoolExecutor(3) as ex:       # the tool slots bound the ngspice processes of all three
        cols = dict(zip(["rc", "c", "schematic"], ex.map(sim, ["rc", "c", "schematic"])))
    cols = {k: cols[k] for k in nets}
    rows = compare(cols)
    # a row on the unmet list that fails on the schematic fails as listed on every netlist (the layout did not
    # cause it): shown as a listed miss, not as a sign-off failure; any other failing row is one
    listed = set(unmet_rows(block.name))
    excused = {r["id"] for r in rows if r["id"] in listed and r["schematic"] and not r["schematic"]["passed"]}
    failed = [f"{r['id']} ({lab})" for r in rows for lab in cols
              if not (r[lab] and r[lab]["passed"]) and r["id"] not in excused]
    if not x["ok"]:
        failed.append(x["message"])
    table = format_compare(rows, list(cols)) + "".join(
        f"\nlisted miss (spec/unmet.yaml): {rid}, failing on the schematic as on the extracted netlists"
        for rid in sorted(excused))
    return {"extract": {"c": xc, "rc": xrc}, "rows": rows, "verdicts": cols, "ok": not failed, "failed": failed,
            "listed": sorted(excused), "table": table, "gds": str(gds),
            "plan": plan_text(resim_plan(block, plan)), "run_dir": str(rd)}


# ================================================================ views
def lef(block, gds=None):
    """LEF of the block: written by the build for the block's own GDS (layout/views/<block>.lef); for a given
    GDS, Magic reads it and writes build/layout/<block>/lef/<stem>.lef."""
    block = _block(block)
    if gds is None:
        ensure_gds(block)
        return {"ok": block.lef.exists(), "lef": str(block.lef), "message": str(block.lef)}
    gds = ensure_gds(block, gds)
    work = _fresh(_run_dir(block, gds, "lef"))
    magic.run_magic("lef", f"gds read {Path(gds).resolve()}\nload {block.top}\nlef write {gds.stem}.lef\n"
                           "quit -noprompt\n", work, "lef")
    out = work / f"{gds.stem}.lef"
    return {"ok": out.exists(), "lef": str(out), "message": str(out)}


def png(block, gds=None, out=None, view=True):
    """Picture of the layout: the block's committed view (docs/img/<block>_layout.png) for its own GDS when
    `view`, else build/layout/<block>/png/<stem>/<stem>.png."""
    block = _block(block)
    gds = ensure_gds(block, gds)
    out = Path(out or (block.png if view and Path(gds) == block.gds else _run_dir(block, gds, "png") / f"{gds.stem}.png"))
    out.parent.mkdir(parents=True, exist_ok=True)
    lyp = TECH / "klayout" / "tech" / "sg13g2.lyp"
    code = f"""
import klayout.lay as lay, os
v = lay.LayoutView()
v.load_layout({str(gds)!r}, True)
if os.path.exists({str(lyp)!r}):
    v.load_layer_props({str(lyp)!r})
v.max_hier(); v.zoom_fit()
v.save_image({str(out)!r}, 900, 520)
print("RESULT " + json.dumps({{"png": {str(out)!r}}}))
"""
    res = kpy("png", code, _run_dir(block, gds, "png") / "png.log")
    res.update(ok=Path(out).exists(), message=str(out))
    return res


# ================================================================ whole sign-off
def _safe(fn, *args, **kw):
    """A crashed or timed-out check is a failed check naming the error, never a pass."""
    try:
        return fn(*args, **kw)
    except Exception as e:       # noqa: BLE001 - reported as a failure
        return {"ok": False, "message": f"CHECK CRASHED: {type(e).__name__}: {e}", "crashed": True}


def signoff(block="rectifier", gds=None, n_jobs=None, resim=True, progress=print, views=False):
    """Every sign-off step on one GDS. Returns {block, gds, drc, lvs, ring, checks, area, pex, lef, png, ok,
    failures [step: message]}. Geometry checks run side by side, then extraction and re-simulation.
    views: write the PNG to the committed docs/img/<block>_layout.png (else under build/)."""
    block = _block(block)
    t0 = time.time()
    g = ensure_gds(block, gds, progress)
    out = {"block": block.name, "gds": str(g)}
    steps = {"drc": drc, "lvs": lvs, "ring": ring, "area": area, "checks": block_checks,
             "png": lambda b, g: png(b, g, view=views)}
    if gds is not None:
        steps["lef"] = lef
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(_safe, fn, block, gds) for k, fn in steps.items()}
        out.update({k: f.result() for k, f in futs.items()})
    if gds is None:
        out["lef"] = lef(block)
    if resim:
        out["pex"] = _safe(pex, block, gds, n_jobs, progress=progress)
    fails = []
    for k, r in out.items():
        if k == "checks" and "crashed" not in r:
            fails += [f"check {n}: {c['message']}" for n, c in r.items() if not c["ok"]]
        elif isinstance(r, dict) and not r.get("ok", True):
            fails.append(f"{k}: {r.get('message') or ', '.join(r.get('failed', []))}")
    out.update(ok=not fails, failures=fails, seconds=round(time.time() - t0, 1))
    return out


# ================================================================ CLI
def _summary(step, res):
    if step in ("pex", "extract"):
        x = res["extract"] if step == "pex" else res
        lines = [f"extraction C:  {x['c']['netlist']}", f"extraction RC: {x['rc']['netlist']} "
                 f"(resistance on {x['rc'].get('nets_resistance')} nets)"]
        for n, s in x["rc"]["stats"]["nets"].items():
            c = x["c"]["stats"]["nets"].get(n, {}).get("c_fF")
            lines.append(f"  net {n:<6} R max {s['r_max_ohm']:8.2f} ohm ({s['r_elements']} R)   C {s['c_fF']:9.2f} fF"
                         f"   (C-only {c} fF)")
        if step == "extract":
            return "\n".join(lines + [f"devices C {x['c']['stats']['devices']}, RC {x['rc']['stats']['devices']}, "
                                      f"expected {x['c']['stats']['devices_expected']}"])
        return "\n".join(lines + [res["table"]] + [f"FAILED: {f}" for f in res["failed"]])
    if step == "all":
        return "\n".join([f"{k:<7} {'PASS' if v.get('ok') else 'FAIL'}  {v.get('message', '')}"
                          for k, v in res.items() if isinstance(v, dict) and k not in ("checks", "pex")]
                         + [f"check {n:<8} {'PASS' if c['ok'] else 'FAIL'}  {c['message']}"
                            for n, c in res.get("checks", {}).items() if isinstance(c, dict)]
                         + ([_summary("pex", res["pex"])] if "extract" in res.get("pex", {}) else
                            [f"pex     FAIL  {res.get('pex', {}).get('message', '')}"])
                         + [f"sign-off {'PASS' if res['ok'] else 'FAIL'} ({res['seconds']} s)"]
                         + [f"  FAILED {f}" for f in res["failures"]])
    if step == "checks":
        return "\n".join(f"{n}: {'PASS' if c['ok'] else 'FAIL'}  {c['message']}" for n, c in res.items())
    return f"{step}: {'PASS' if res.get('ok') else 'FAIL'}  {res.get('message', '')}"


STEPS = ("build", "drc", "lvs", "ring", "checks", "area", "extract", "pex", "lef", "png", "all")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m aver_rect.layout", description=__doc__.split("\n\n")[0])
    ap.add_argument("step", choices=STEPS + ("gds",))
    ap.add_argument("--block", default="rectifier")
    ap.add_argument("--gds", default=None, help="sign off this GDS instead of the block's generated one")
    ap.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice decks in the re-simulation")
    ap.add_argument("--json", action="store_true", help="print the whole result as JSON")
    args = ap.parse_args(argv)
    step = "build" if args.step == "gds" else args.step
    try:
        block = load_block(args.block)
        if step == "build":
            if args.gds:
                raise FlowError("build takes no --gds: it writes the block's own GDS")
            res = build(block)
            res["ok"], res["message"] = True, f"{res['gds']} (Magic DRC {res['magic_drc']})"
        elif step == "all":
            res = signoff(block, args.gds, args.jobs, views=True)
        elif step == "pex":
            res = pex(block, args.gds, args.jobs)
        elif step == "extract":
            res = extract_both(block, args.gds)
        elif step == "checks":
            res = block_checks(block, args.gds)
        else:
            res = globals()[step](block, args.gds)
    except FlowError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    print(json.dumps(res, indent=1, default=str) if args.json else _summary(step, res))
    ok = all(c["ok"] for c in res.values()) if step == "checks" else res.get("ok", False)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
