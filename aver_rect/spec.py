"""Spec tables (spec/<block>.yaml): loading and validation with file:line errors, and the freeze.

A block's spec holds its rows (the brief's table), its setup, the library corners that matter to it, the
benches that measure it (their point parameters and the figures they echo) and its Monte Carlo points.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT
from .corners import LIBRARIES, TYPICAL, CornerError, block_corners, parse_corner

SPEC_DIR = ROOT / "spec"
BENCH_DIR = ROOT / "benches"
FROZEN = SPEC_DIR / "frozen.yaml"
UNMET = SPEC_DIR / "unmet.yaml"
# Figures not measured by a SPICE bench but by another part of the kit.
NON_SPICE_BENCHES = {"layout"}
CORNER_SCOPES = {"typical", "all"}
# condition keys that are not bench parameters; the plural keys name the point parameter they set
SPECIAL_CONDITIONS = {"corners": None, "temps_C": "temp", "codes": "code"}

TOP_FIELDS = {"block", "cell", "pins", "corners", "setup", "benches", "monte_carlo", "rows"}
CORNER_FIELDS = {"libraries", "extremes"}
BENCH_FIELDS = {"params", "keys", "transient", "checks", "after"}
CHECK_FIELDS = {"key", "min", "max", "fail"}
MC_FIELDS = {"bench", "seed0", "condition"}
ROW_FIELDS = {"id", "brief_line", "kind", "figure", "unit", "measure", "bench", "condition",
              "brief", "limit", "status", "reason"}
LIMIT_FIELDS = {"min", "max"}
KINDS = {"figure", "setup", "range"}
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
STATUSES = {"confirmed", "revised", "added"}   # added: a row beyond the brief's table


class SpecError(ValueError):
    """A malformed spec: the message names file, line and row."""


class _LineLoader(yaml.SafeLoader):
    """SafeLoader that remembers the line of every mapping (for error messages)."""

    def construct_mapping(self, node, deep=False):
        mapping = super().construct_mapping(node, deep=deep)
        mapping["__line__"] = node.start_mark.line + 1
        return mapping


def param_of(key):
    """Point parameter set by a condition key (codes -> code, temps_C -> temp, amplitude_V -> amplitude_V)."""
    return SPECIAL_CONDITIONS.get(key) or key


@dataclass
class Row:
    id: str
    kind: str
    status: str
    brief_line: str
    line: int
    figure: str = ""
    unit: str = ""
    measure: str = ""
    bench: str = ""
    condition: dict = field(default_factory=dict)
    brief: dict = field(default_factory=dict)
    limit: dict = field(default_factory=dict)
    reason: str = ""

    def passes(self, value):
        lo, hi = self.limit.get("min"), self.limit.get("max")
        return (lo is None or value >= lo) and (hi is None or value <= hi)

    def margin(self, value):
        """Distance to the nearest limit, positive when inside."""
        m = [value - self.limit["min"]] if "min" in self.limit else []
        m += [self.limit["max"] - value] if "max" in self.limit else []
        return min(m)

    @property
    def scope(self):
        """'typical', 'all', or a tuple of corner names ('ss/bcs/typ', ...)."""
        return self.condition.get("corners", "typical")

    def holds_corner(self, name):
        """Is a corner (its name, 'tt/typ/typ') inside this row's corner scope?"""
        scope = self.scope
        return scope == "all" or (name == TYPICAL.name if scope == "typical" else name in scope)

    def values(self, key):
        """The list of values a condition key takes ('1-15' codes expanded); None if the row does not set it."""
        return self.condition.get(key)


@dataclass
class Bench:
    name: str
    params: list            # point parameters the template reads (temperature always)
    keys: list              # figures the template echoes for every point
    transient: bool = True  # a failed point is re-simulated once with a smaller step
    checks: list = field(default_factory=list)   # validity checks: a point outside them is a FAIL, never a number
    after: str = ""         # a bench whose point of the same parameters runs first; its figures reach the deck
    check_lines: list = field(default_factory=list)    # the spec file's line of each check


@dataclass
class Spec:
    path: Path
    block: str
    cell: str
    libraries: list         # library kinds whose corner matters to the block (mos, cap, res)
    extremes: dict          # {Corner: [temps]}: the short form's corners beside the typical one
    setup: dict
    benches: dict           # name -> Bench
    monte_carlo: dict       # bench, seed0, condition (or empty)
    rows: list
    # {cell: [port, ...]}: the block's pins in the order every user binds them by position (benches, symbol,
    # model, the extracted netlist): the block's own cell, and any sub-cell the benches instantiate
    pins: dict = field(default_factory=dict)

    def row(self, row_id):
        for r in self.rows:
            if r.id == row_id:
                return r
        raise KeyError(f"{self.path}: no row '{row_id}'")

    def figures(self):
        return [r for r in self.rows if r.kind == "figure"]

    def spice_rows(self):
        return [r for r in self.figures() if r.bench not in NON_SPICE_BENCHES]

    @property
    def cell_path(self):
        return ROOT / self.cell


def _strip_lines(obj):
    if isinstance(obj, dict):
        return {k: _strip_lines(v) for k, v in obj.items() if k != "__line__"}
    if isinstance(obj, list):
        return [_strip_lines(v) for v in obj]
    return obj


def _is_num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _mapping(where, name, obj, allowed, required=()):
    if not isinstance(obj, dict):
        raise SpecError(f"{where}: '{name}' must be a mapping, got {_strip_lines(obj)!r}")
    unknown = set(obj) - allowed - {"__line__"}
    if unknown:
        raise SpecError(f"{where}: '{name}' has unknown field(s) {sorted(unknown)}; allowed: {sorted(allowed)}")
    for req in required:
        if req not in obj or obj[req] in (None, "", []):
            raise SpecError(f"{where}: '{name}' is missing '{req}'")
    return obj


def _check_limit(where, name, lim):
    if not isinstance(lim, dict) or not set(lim) - {"__line__"} or set(lim) - LIMIT_FIELDS - {"__line__"}:
        raise SpecError(f"{where}: '{name}' must be a mapping with min and/or max, got {_strip_lines(lim)!r}")
    lim = _strip_lines(lim)
    for k, v in lim.items():
        if not _is_num(v):
            raise SpecError(f"{where}: '{name}.{k}' must be a number, got {v!r}")
    if "min" in lim and "max" in lim and lim["min"] > lim["max"]:
        raise SpecError(f"{where}: '{name}' has min {lim['min']} above max {lim['max']}")
    return lim


def _codes(where, v):
    """'1-15' or [1, 2, 3] -> list of ints."""
    if isinstance(v, str):
        lo, sep, hi = v.partition("-")
        if lo.strip().isdigit() and (not sep or hi.strip().isdigit()):
            return list(range(int(lo), int(hi or lo) + 1))
    elif isinstance(v, list) and v and all(isinstance(c, int) and not isinstance(c, bool) for c in v):
        return list(v)
    raise SpecError(f"{where}: 'codes' must be a range such as 1-15 or a list of integers, got {v!r}")


def _check_condition(where, cond, bench):
    """Validate a row's (or the Monte Carlo's) condition against the bench's parameters."""
    cond = _strip_lines(cond or {})
    if not isinstance(cond, dict):
        raise SpecError(f"{where}: 'condition' must be a mapping, got {cond!r}")
    allowed = set(SPECIAL_CONDITIONS) | (set(bench.params) if bench else set())
    out = {}
    for key, v in cond.items():
        if key not in allowed:
            raise SpecError(f"{where}: condition key '{key}' is not a parameter of bench "
                            f"'{bench.name if bench else '—'}' (allowed: {', '.join(sorted(allowed))})")
        if key == "corners":
            if isinstance(v, list) and v:
                try:
                    out[key] = tuple(parse_corner(str(c)).name for c in v)
                except CornerError as e:
                    raise SpecError(f"{where}: condition.corners: {e}") from None
            elif v not in CORNER_SCOPES:
                raise SpecError(f"{where}: condition.corners '{v}' is not one of {sorted(CORNER_SCOPES)} "
                                f"nor a list of corners such as [tt/typ/typ, ss/bcs/wcs]")
            else:
                out[key] = v
        elif key == "codes":
            out[key] = _codes(where, v)
        elif not isinstance(v, list) or not v or not all(_is_num(x) for x in v):
            raise SpecError(f"{where}: condition '{key}' must be a non-empty list of numbers such as [1.5], "
                            f"got {v!r}")
        else:
            out[key] = [float(x) for x in v]
    return out


def _key_line(path, key, within=None):
    """Line of a top-level key in the spec file (lists and scalars carry no line of their own); with `within` (a
    top-level key), the line of `key` inside that mapping, or the mapping's own line when `key` is not in it."""
    lines = Path(path).read_text().splitlines()
    top = next((i for i, line in enumerate(lines, 1) if line.startswith(f"{within or key}:")), None)
    if within is None or top is None:
        return top or "?"
    for i in range(top, len(lines)):
        if lines[i].strip() and not lines[i].startswith((" ", "#")):
            break                                   # the next top-level key: the mapping ended
        if lines[i].lstrip().startswith(f"{key}:"):
            return i + 1
    return top


def _check_pins(path, block, raw):
    """`pins: [RFP, RFN, VOUT, VSS]` (the block's cell) or `pins: {<cell>: [...], <sub-cell>: [...]}`, the block's
    own cell among them -> {cell: [port names]}, each list non-empty, of distinct names."""
    where = f"{path}:{_key_line(path, 'pins')}: pins"
    if isinstance(raw, list):
        raw = {block: raw}
    if not isinstance(raw, dict) or not set(raw) - {"__line__"}:
        raise SpecError(f"{where}: must be the cell's port names in order, such as [RFP, RFN, VOUT, VSS], or a "
                        f"mapping of cell name to that list, got {_strip_lines(raw)!r}")
    pins = {}
    for cell, ports in _strip_lines(raw).items():
        if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and PIN_NAME.match(p)
                                                               for p in ports):
            raise SpecError(f"{where}: {cell}: must be a non-empty list of port names such as [RFP, RFN, VOUT, "
                            f"VSS], got {ports!r}")
        twice = sorted({p for p in ports if [q.upper() for q in ports].count(p.upper()) > 1})
        if twice:
            raise SpecError(f"{where}: {cell}: port(s) {twice} listed more than once")
        pins[str(cell)] = list(ports)
    if block not in pins:
        raise SpecError(f"{where}: names no ports of the block's own cell '{block}' (cells: {', '.join(pins)})")
    return pins


def _check_row(path, raw, seen, benches):
    line = raw.get("__line__", "?")
    rid = raw.get("id")
    where = f"{path}:{line}: row '{rid}'"
    if not isinstance(rid, str) or not rid:
        raise SpecError(f"{path}:{line}: row without an 'id'")
    if rid in seen:
        raise SpecError(f"{where}: duplicate id (first at line {seen[rid]})")
    if rid == "monte_carlo":
        raise SpecError(f"{where}: the id 'monte_carlo' is the freeze's record of the Monte Carlo, not a row's")
    seen[rid] = line
    unknown = set(raw) - ROW_FIELDS - {"__line__"}
    if unknown:
        raise SpecError(f"{where}: unknown field(s) {sorted(unknown)}; allowed: {sorted(ROW_FIELDS)}")
    kind = raw.get("kind", "figure")
    if kind not in KINDS:
        raise SpecError(f"{where}: kind '{kind}' is not one of {sorted(KINDS)}")
    status = raw.get("status")
    if status not in STATUSES:
        raise SpecError(f"{where}: status must be one of {sorted(STATUSES)}, got {status!r}")
    if not raw.get("brief_line"):
        raise SpecError(f"{where}: missing 'brief_line' (the brief's wording of this row)")
    if status in ("revised", "added") and not str(raw.get("reason", "")).strip():
        raise SpecError(f"{where}: {status} row without a 'reason'")
    row = Row(id=rid, kind=kind, status=status, brief_line=raw["brief_line"], line=line,
              reason=" ".join(str(raw.get("reason", "")).split()))
    if kind == "setup":
        return row
    required = ("figure", "unit", "limit") + (("measure", "bench") if kind == "figure" else ())
    for req in required + (() if status == "added" else ("brief",)):
        if req not in raw or raw[req] in (None, ""):
            raise SpecError(f"{where}: missing '{req}'")
    if status == "added" and raw.get("brief"):
        raise SpecError(f"{where}: an added row has no brief figure (it is not a line of the brief)")
    row.figure, row.unit = raw["figure"], str(raw["unit"])
    row.brief = _check_limit(where, "brief", raw["brief"]) if status != "added" else {}
    row.limit = _check_limit(where, "limit", raw["limit"])
    if status == "confirmed" and row.brief != row.limit:
        raise SpecError(f"{where}: status 'confirmed' but limit {row.limit} differs from brief {row.brief}")
    if kind == "figure":
        row.measure, row.bench = str(raw["measure"]), str(raw["bench"])
        bench = benches.get(row.bench)
        if row.bench not in NON_SPICE_BENCHES:
            if bench is None:
                raise SpecError(f"{where}: bench '{row.bench}' is not one of this block's benches "
                                f"({', '.join(benches) or 'none declared'}; declare it under 'benches:')")
            if row.measure not in bench.keys:
                raise SpecError(f"{where}: measure '{row.measure}' is not echoed by bench '{row.bench}' "
                                f"(its keys: {', '.join(bench.keys)})")
        row.condition = _check_condition(where, raw.get("condition"), bench)
    return row


def _check_benches(path, raw):
    benches = {}
    if not isinstance(raw, dict):
        raise SpecError(f"{path}: 'benches' must be a mapping of bench name to its parameters and keys")
    for name, b in raw.items():
        if name == "__line__":
            continue
        where = f"{path}:{b.get('__line__', '?') if isinstance(b, dict) else '?'}: bench '{name}'"
        _mapping(where, name, b, BENCH_FIELDS, required=("keys",))
        if not (BENCH_DIR / f"{name}.sp.j2").is_file():
            raise SpecError(f"{where}: template {BENCH_DIR / (name + '.sp.j2')} does not exist")
        params, keys = b.get("params") or [], b["keys"]
        for what, lst in (("params", params), ("keys", keys)):
            if not isinstance(lst, list) or not all(isinstance(x, str) for x in lst):
                raise SpecError(f"{where}: '{what}' must be a list of names, got {_strip_lines(lst)!r}")
        checks, lines = [], []
        for c in b.get("checks") or []:
            cw = f"{path}:{c.get('__line__', '?') if isinstance(c, dict) else '?'}: bench '{name}' check"
            _mapping(cw, "check", c, CHECK_FIELDS, required=("key", "fail"))
            lines.append(c["__line__"])
            c = _strip_lines(c)
            if c["key"] not in keys or not ("min" in c or "max" in c) or not all(
                    _is_num(c[k]) for k in ("min", "max") if k in c):
                raise SpecError(f"{cw}: needs a key among the bench's keys and a numeric min or max, got {c}")
            checks.append(c)
        benches[name] = Bench(name, list(params), list(keys), bool(b.get("transient", True)), checks,
                              str(b.get("after") or ""), lines)
    for name, b in benches.items():
        if b.after and (b.after not in benches or benches[b.after].after or b.after == name):
            raise SpecError(f"{path}: bench '{name}' after '{b.after}': must name another bench of this block "
                            f"that itself runs first (no 'after' of its own)")
        if b.after and set(benches[b.after].params) - set(b.params):
            raise SpecError(f"{path}: bench '{name}' after '{b.after}': needs its parameters "
                            f"{sorted(set(benches[b.after].params) - set(b.params))} to find the same point")
    return benches


def load_spec(path):
    """Load and validate one spec table; raise SpecError naming file, line and row."""
    path = Path(path)
    try:
        raw = yaml.load(path.read_text(), Loader=_LineLoader)
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file not found") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"{path}:{mark.line + 1}:{mark.column + 1}" if mark else str(path)
        what = " ".join(str(x) for x in (getattr(e, "context", None), getattr(e, "problem", None)) if x) or str(e)
        raise SpecError(f"{where}: not valid YAML: {' '.join(what.split())}") from None
    if not isinstance(raw, dict):
        raise SpecError(f"{path}:1: top level must be a mapping with {sorted(TOP_FIELDS)}")
    _mapping(str(path), "top level", raw, TOP_FIELDS, required=("block", "cell", "pins", "corners", "rows"))
    if not isinstance(raw["rows"], list) or not raw["rows"]:
        raise SpecError(f"{path}: 'rows' must be a non-empty list")
    if not (ROOT / str(raw["cell"])).is_file():
        raise SpecError(f"{path}: cell '{raw['cell']}' does not exist (relative to {ROOT})")
    setup = _strip_lines(raw.get("setup") or {})
    for k, v in setup.items():
        # YAML 1.1 reads 13.56e6 (no sign in the exponent) as a string: catch it here, not in a bench
        if k.rpartition("_")[2] in ("Hz", "F", "ohm", "V", "A", "s", "us") and not (
                _is_num(v) or (isinstance(v, list) and all(_is_num(x) for x in v))):
            raise SpecError(f"{path}: setup.{k} must be a number, got {v!r} (write exponents as 13.56e+6)")
    cw = f"{path}:{raw['corners'].get('__line__', '?') if isinstance(raw['corners'], dict) else '?'}"
    corners = _mapping(cw, "corners", raw["corners"], CORNER_FIELDS, required=("libraries",))
    libraries = _strip_lines(corners["libraries"])
    if not isinstance(libraries, list) or set(libraries) - set(LIBRARIES) or "mos" not in libraries:
        raise SpecError(f"{cw}: corners.libraries must list mos and any of {sorted(LIBRARIES)}, got {libraries!r}")
    extremes = {}
    for name, temps in _strip_lines(corners.get("extremes") or {}).items():
        try:
            c = parse_corner(name)
        except CornerError as e:
            raise SpecError(f"{cw}: corners.extremes: {e}") from None
        if not isinstance(temps, list) or not all(_is_num(t) for t in temps):
            raise SpecError(f"{cw}: corners.extremes.{name} must be a list of temperatures, got {temps!r}")
        extremes[c] = [float(t) for t in temps]
    benches = _check_benches(path, raw.get("benches") or {})
    seen = {}
    rows = [_check_row(path, r, seen, benches) for r in raw["rows"]]
    mc = {}
    if raw.get("monte_carlo"):
        mw = f"{path}:{raw['monte_carlo'].get('__line__', '?')}: monte_carlo"
        _mapping(mw, "monte_carlo", raw["monte_carlo"], MC_FIELDS, required=("bench", "seed0", "condition"))
        bench = benches.get(raw["monte_carlo"]["bench"])
        if bench is None:
            raise SpecError(f"{mw}: bench '{raw['monte_carlo']['bench']}' is not one of this block's benches")
        mc = dict(bench=bench.name, seed0=int(raw["monte_carlo"]["seed0"]),
                  condition=_check_condition(mw, raw["monte_carlo"]["condition"], bench))
    spec = Spec(path=path, block=str(raw["block"]), cell=str(raw["cell"]), libraries=libraries,
                extremes=extremes, setup=setup, benches=benches, monte_carlo=mc, rows=rows,
                pins=_check_pins(path, str(raw["block"]), raw["pins"]))
    if spec.block != path.stem and path.parent == SPEC_DIR:
        raise SpecError(f"{path}: block '{spec.block}' must be named like its file ('{path.stem}')")
    return spec


def spec_path(block):
    return SPEC_DIR / f"{block}.yaml"


def blocks():
    """Every block of the kit: one spec table each, listed in one place (spec/)."""
    return sorted(p.stem for p in SPEC_DIR.glob("*.yaml") if p.name not in (FROZEN.name, UNMET.name))


# ---------------------------------------------------------------- the freeze
def _plain(cond):
    """A row's condition as the freeze holds it: lists of numbers (codes expanded), the corner scope as a name or
    a list of corner names."""
    return {k: (list(v) if isinstance(v, (list, tuple)) else v) for k, v in cond.items()}


def corner_set(spec, row):
    """The corner names a row's scope expands to over the block's libraries: 'all' is every corner of them."""
    scope = row.scope
    if scope == "all":
        return [c.name for c in block_corners(spec.libraries)]
    return [TYPICAL.name] if scope == "typical" else list(scope)


def _bounds(check):
    """A bench check as the freeze holds it: its key and its bounds, without the message."""
    return {k: check[k] for k in ("key", "min", "max") if k in check}


def freeze_record(spec):
    """The part of a spec that is frozen: every row's kind, brief figure, limit and status; what a figure row
    measures (bench, measure, unit), what it is judged over (condition, and the corners its scope expands to over
    the block's libraries) and the checks that decide whether a point of its bench is a figure or a failure; the
    setup's values on the setup row."""
    rec = {}
    for r in spec.rows:
        rec[r.id] = dict(brief=r.brief, limit=r.limit, status=r.status, kind=r.kind)
        if r.kind == "figure":
            rec[r.id].update(bench=r.bench, measure=r.measure, unit=r.unit, condition=_plain(r.condition))
            if r.bench not in NON_SPICE_BENCHES:
                rec[r.id]["corner_set"] = corner_set(spec, r)
                rec[r.id]["checks"] = [_bounds(c) for c in spec.benches[r.bench].checks]
        if r.kind == "setup":
            rec[r.id]["values"] = dict(spec.setup)
    if spec.monte_carlo:
        mc = spec.monte_carlo
        rec["monte_carlo"] = dict(bench=mc["bench"], seed0=mc["seed0"], condition=_plain(mc["condition"]))
    return rec


def _mc_departs(spec, frozen, now, frozen_path):
    """The Monte Carlo's departures from the freeze: its bench and first seed exactly (the seeds are fixed), its
    condition covered (never over fewer amplitudes, codes, supplies or temperatures)."""
    where = f"{spec.path}:{_key_line(spec.path, 'monte_carlo')}: monte_carlo"
    if frozen is None:
        return [f"{where}: not in the freeze ({frozen_path.name})"]
    out = [f"{where} {k} is {now[k]!r}, frozen at {frozen[k]!r} (the seeds are fixed)"
           for k in ("bench", "seed0") if now[k] != frozen[k]]
    return out + [f"{where} {p}" for p in _narrowed(frozen["condition"], now["condition"])]


def _row_key_line(path, row, key):
    """Line of `key:` inside a row of the spec file (the row's own line when the row does not write it)."""
    lines = Path(path).read_text().splitlines()
    first = lines[row.line - 1]
    dash = len(first) - len(first.lstrip())
    for i in range(row.line - 1, len(lines)):
        s = lines[i].lstrip()
        indent = len(lines[i]) - len(s)
        if i >= row.line and s and not s.startswith("#") and (indent < dash or (indent == dash and s.startswith("-"))):
            break                                   # the next row, or the end of the rows
        if (s[2:] if i == row.line - 1 and s.startswith("- ") else s).startswith(f"{key}:"):
            return i + 1
    return row.line


def _loosened(frozen, now):
    """How a bench's checks `now` let through a point its frozen checks fail (empty list: at least as strict). A
    check may tighten (a higher min, a lower max) or be added, never loosen or go."""
    out = []
    for want in frozen:
        for side in ("min", "max"):
            if side not in want:
                continue
            have = [c[side] for c in now if c["key"] == want["key"] and side in c]
            if not have:
                out.append((want["key"], f"check {want['key']} {side} {want[side]} is gone"))
            elif not any(h >= want[side] if side == "min" else h <= want[side] for h in have):
                out.append((want["key"], f"check {want['key']} {side} is {have[0]}, frozen at {want[side]} (a check "
                                          f"may tighten, never loosen)"))
    return out


def _same(a, b):
    if _is_num(a) and _is_num(b):
        return abs(a - b) <= 1e-9 * max(abs(a), abs(b))       # relative: setup values run from pF to MHz
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    return a == b


def _narrowed(frozen, now):
    """How a row's condition `now` leaves out part of its frozen condition (empty list: it covers it). A row may
    be judged over more than the freeze holds (more amplitudes, temperatures or corners), never over less, and
    never under a condition key the freeze does not hold (it would move the point off the setup)."""
    out = []
    for key, want in frozen.items():
        have = now.get(key)
        if have is None:
            out.append(f"condition '{key}' is gone (frozen: {want})")
        elif key == "corners":
            covers = (have == "all" or (want == "typical" and have == "typical")
                      or (isinstance(want, list) and isinstance(have, list) and set(want) <= set(have))
                      or (isinstance(want, list) and want == [TYPICAL.name] and have == "typical"))
            if not covers:
                out.append(f"condition corners is {have}, frozen at {want}")
        else:
            missing = [w for w in want if not any(_same(w, h) for h in have)]
            if missing:
                out.append(f"condition {key} {have} leaves out {missing} of the frozen {want}")
    out += [f"condition '{key}' {v} is not in the frozen condition {frozen}" for key, v in now.items()
            if key not in frozen]
    return out


def check_frozen(spec, frozen_path=FROZEN):
    """Every difference between a spec and the freeze (empty list: unchanged). Every row is frozen from the
    moment it lands, added rows included; a row not in the freeze yet is named too. Kind, brief figure, limit,
    status, bench, measure and unit must be as frozen; a row's condition must cover its frozen condition and its
    scope the frozen corners; its bench's checks must be at least as strict as frozen; the setup's values must be
    as frozen, key by key. A limit of the requirement is revised once only, at milestone 1: the freeze holds at
    most one revised row, and a row the freeze does not hold as revised is refused as revised, even before it
    lands (a row landing later keeps the brief's limit or is listed unmet, never eased)."""
    whole = yaml.safe_load(Path(frozen_path).read_text()) or {}
    frozen = whole.get(spec.block, {})
    now = freeze_record(spec)
    problems = [f"{spec.path}: row '{rid}' of the frozen table is missing" for rid in frozen
                if rid not in now and rid != "monte_carlo"]
    revised = [f"{b}.{rid}" for b, rows in whole.items() for rid, rec in (rows or {}).items()
               if isinstance(rec, dict) and rec.get("status") == "revised"]
    if len(revised) > 1:
        problems.append(f"{frozen_path}: {len(revised)} revised rows ({', '.join(revised)}): the requirement allows "
                        f"one revision, at milestone 1")
    if "monte_carlo" in frozen and "monte_carlo" not in now:
        problems.append(f"{spec.path}: monte_carlo is gone (frozen: {frozen['monte_carlo']})")
    fewer = {}          # (where, corners now, corners frozen, left out) -> rows: one line for the rows it hits
    for rid, rec in now.items():
        if rid == "monte_carlo":
            problems += _mc_departs(spec, frozen.get(rid), rec, frozen_path)
            continue
        row = spec.row(rid)
        line = row.line
        if rid not in frozen:
            if rec["status"] == "revised":
                problems.append(f"{spec.path}:{_row_key_line(spec.path, row, 'status')}: row '{rid}' is revised "
                                f"after milestone 1: a limit of the requirement is never eased after it (keep the "
                                f"brief's limit, status confirmed, and list the row in spec/unmet.yaml if it fails)")
            problems.append(f"{spec.path}:{line}: row '{rid}' is not in the freeze ({frozen_path.name}): "
                            f"a row is frozen from its first landing")
            continue
        for key in ("brief", "limit", "status"):
            if rec[key] != frozen[rid][key]:
                problems.append(f"{spec.path}:{line}: row '{rid}' {key} is {rec[key]}, frozen at {frozen[rid][key]}")
        for key in ("kind", "bench", "measure", "unit"):
            if key in rec or key in frozen[rid]:
                if key not in frozen[rid]:
                    problems.append(f"{spec.path}:{line}: row '{rid}' has no frozen {key} in {frozen_path.name}")
                elif rec.get(key) != frozen[rid][key]:
                    problems.append(f"{spec.path}:{_row_key_line(spec.path, row, key)}: row '{rid}' {key} is "
                                    f"{rec.get(key)!r}, frozen at {frozen[rid][key]!r} (what a row measures, "
                                    f"on which bench and in which unit is frozen)")
        if "corner_set" in rec:
            want, have = frozen[rid].get("corner_set"), rec["corner_set"]
            where = (f"{spec.path}:{_key_line(spec.path, 'libraries', within='corners')}" if row.scope == "all"
                     else f"{spec.path}:{_row_key_line(spec.path, row, 'condition')}")
            if want is None:
                problems.append(f"{spec.path}:{line}: row '{rid}' has no frozen corner_set in {frozen_path.name}")
            elif [c for c in want if c not in have]:
                fewer.setdefault((where, len(have), len(want), tuple(c for c in want if c not in have)), []).append(rid)
            bench = spec.benches[row.bench]
            want = frozen[rid].get("checks")
            if want is None:
                problems.append(f"{spec.path}:{line}: row '{rid}' has no frozen checks in {frozen_path.name}")
            for key, what in _loosened(want or [], rec["checks"]):
                at = [ln for c, ln in zip(bench.checks, bench.check_lines) if c["key"] == key]
                problems.append(f"{spec.path}:{at[0] if at else _key_line(spec.path, 'benches')}: bench "
                                f"'{row.bench}' {what}")
        if row.kind == "figure":
            if "condition" not in frozen[rid]:
                problems.append(f"{spec.path}:{line}: row '{rid}' has no frozen condition in {frozen_path.name}")
            else:
                problems += [f"{spec.path}:{line}: row '{rid}' {p}" for p in _narrowed(frozen[rid]["condition"],
                                                                                     rec["condition"])]
        if row.kind == "setup":
            want, have = frozen[rid].get("values"), rec["values"]
            if want is None:
                problems.append(f"{spec.path}:{line}: row '{rid}' has no frozen setup values in {frozen_path.name}")
                continue
            for key in sorted(set(want) | set(have)):
                where = f"{spec.path}:{_key_line(spec.path, key, within='setup')}"
                if key not in have:
                    problems.append(f"{where}: setup.{key} is gone (frozen at {want[key]!r})")
                elif key not in want:
                    problems.append(f"{where}: setup.{key} = {have[key]!r} is not in the frozen setup")
                elif not _same(have[key], want[key]):
                    problems.append(f"{where}: setup.{key} is {have[key]!r}, frozen at {want[key]!r}")
    problems += [f"{where}: row(s) {', '.join(repr(r) for r in rows)} judged over {n} corners (corners.libraries "
                 f"{spec.libraries}), the freeze holds {m}: {len(out)} left out ({', '.join(out)})"
                 for (where, n, m, out), rows in fewer.items()]
    return list(dict.fromkeys(problems))     # a bench's check is named once, not once per row of the bench


def load_block_spec(block, frozen_path=FROZEN):
    """The spec a run uses: loaded, validated, and refused when a limit, a row's condition or the setup departs
    from the freeze."""
    spec = load_spec(spec_path(block) if not str(block).endswith(".yaml") else block)
    changed = [p for p in check_frozen(spec, frozen_path) if "not in the freeze" not in p]
    if changed:
        raise SpecError("the spec departs from the freeze (a limit changes only through a written revision at "
                        "the milestone; a row is never judged over less than the freeze holds, on another measure, "
                        "under another setup or under looser checks): " + "; ".join(changed))
    return spec


# ---------------------------------------------------------------- the unmet list
MISS_FIELDS = {"block", "row", "best", "corner", "temp", "where", "measured", "analysis", "attempts"}
ITEM_FIELDS = {"block", "what", "state"}
CASE_FIELDS = {"case", "point", "figure", "expected", "tolerance", "measured", "state"}


@dataclass
class Miss:
    """A spec row not met: its worst measured figure (`best`: the best the cell does at its worst point), where,
    how it was measured and what was tried."""
    block: str
    row: str
    best: float
    corner: str
    temp: float
    where: str
    line: int
    attempts: list = field(default_factory=list)


def load_unmet(path=UNMET):
    """The one list of what is not met (spec/unmet.yaml): {'figures': [Miss], 'items': [dict]}. Every figure
    names a block and a figure row of it, a corner and temperature of the block, and a figure that really fails
    the row's limit (a listed miss that passes is a stale list); SpecError with file:line otherwise."""
    path = Path(path)
    raw = yaml.load(path.read_text(), Loader=_LineLoader) or {}
    _mapping(str(path), "top level", raw, {"figures", "items", "cases"})
    figures, items, cases, specs = [], [], [], {}
    for m in raw.get("figures") or []:
        where = f"{path}:{m.get('__line__', '?') if isinstance(m, dict) else '?'}"
        _mapping(where, "figure", m, MISS_FIELDS, required=("block", "row", "best", "corner", "temp", "where",
                                                            "measured"))
        if m["block"] not in blocks():
            raise SpecError(f"{where}: block '{m['block']}' is not one of {blocks()}")
        spec = specs.setdefault(m["block"], load_spec(spec_path(m["block"])))
        try:
            row = spec.row(m["row"])
        except KeyError:
            raise SpecError(f"{where}: block '{m['block']}' has no row '{m['row']}'") from None
        if row.kind != "figure" or not _is_num(m["best"]) or not _is_num(m["temp"]):
            raise SpecError(f"{where}: row '{m['row']}' must be a figure row and best / temp numbers")
        try:
            corner = parse_corner(str(m["corner"])).name
        except CornerError as e:
            raise SpecError(f"{where}: corner: {e}") from None
        if row.passes(m["best"]):
            raise SpecError(f"{where}: row '{m['row']}' best figure {m['best']} meets its limit {row.limit}: "
                            f"a met row is not listed (take it off the list)")
        figures.append(Miss(m["block"], m["row"], float(m["best"]), corner, float(m["temp"]), str(m["where"]),
                            m["__line__"], _strip_lines(m.get("attempts") or [])))
    for it in raw.get("items") or []:
        where = f"{path}:{it.get('__line__', '?') if isinstance(it, dict) else '?'}"
        _mapping(where, "item", it, ITEM_FIELDS, required=("block", "what", "state"))
        items.append(_strip_lines(it))
    for c in raw.get("cases") or []:
        where = f"{path}:{c.get('__line__', '?') if isinstance(c, dict) else '?'}"
        _mapping(where, "case", c, CASE_FIELDS, required=tuple(CASE_FIELDS))
        if not (isinstance(c["point"], int) and all(_is_num(c[k]) for k in ("expected", "tolerance", "measured"))):
            raise SpecError(f"{where}: a case entry needs an integer point and numbers for expected, tolerance, "
                            f"measured")
        if abs(c["measured"] - c["expected"]) <= c["tolerance"]:
            raise SpecError(f"{where}: case {c['case']} point {c['point']} {c['figure']}: measured {c['measured']} "
                            f"is within {c['tolerance']} of {c['expected']}: an answer met is not listed")
        cases.append(_strip_lines(c))
    return {"figures": figures, "items": items, "cases": cases}


def unmet_case_figures(case, path=UNMET):
    """{(point index, figure)} of a shared case's answers the project does not meet (listed, with why)."""
    return {(c["point"], c["figure"]) for c in load_unmet(path)["cases"] if c["case"] == case}


def unmet_rows(block, path=UNMET):
    """{row id: Miss} of one block's listed misses."""
    return {m.row: m for m in load_unmet(path)["figures"] if m.block == block}


def format_unmet(path=UNMET):
    """The unmet list as CI prints it at the end of every run."""
    u = load_unmet(path)
    out = [f"Unmet ({len(u['figures'])} figures, {len(u['items'])} items, {len(u['cases'])} case answers; "
           f"spec/unmet.yaml):"]
    for m in u["figures"]:
        out.append(f"  {m.block} {m.row}: {m.best:g} {m.where} (attempts: {len(m.attempts)})")
    for it in u["items"]:
        out.append(f"  {it['block']}: {it['what']}: {' '.join(str(it['state']).split())}")
    for c in u["cases"]:
        out.append(f"  case {c['case']} point {c['point']} {c['figure']}: measured {c['measured']:g}, the case's "
                   f"{c['expected']:g} ± {c['tolerance']:g}: {' '.join(str(c['state']).split())}")
    return "\n".join(out)
