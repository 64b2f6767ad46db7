"""Spec tables (spec/<block>.yaml): loading and validation with file:line errors."""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT

BENCH_DIR = ROOT / "benches"
# Figures not measured by a SPICE bench but by another part of the kit.
NON_SPICE_BENCHES = {"layout"}
CORNER_SCOPES = {"typical", "all"}

TOP_FIELDS = {"block", "cell", "setup", "rows"}
ROW_FIELDS = {"id", "brief_line", "kind", "figure", "unit", "measure", "bench", "condition",
              "brief", "limit", "status", "reason", "__line__"}
LIMIT_FIELDS = {"min", "max"}
KINDS = {"figure", "setup", "range"}
STATUSES = {"confirmed", "revised", "added"}   # added: a row beyond the brief, after the freeze


class SpecError(ValueError):
    """A malformed spec: the message names file, line and row."""


class _LineLoader(yaml.SafeLoader):
    """SafeLoader that remembers the line of every mapping (for error messages)."""

    def construct_mapping(self, node, deep=False):
        mapping = super().construct_mapping(node, deep=deep)
        mapping["__line__"] = node.start_mark.line + 1
        return mapping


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


@dataclass
class Spec:
    path: Path
    block: str
    cell: str
    setup: dict
    rows: list

    def row(self, row_id):
        for r in self.rows:
            if r.id == row_id:
                return r
        raise KeyError(f"{self.path}: no row '{row_id}'")

    def figures(self):
        return [r for r in self.rows if r.kind == "figure"]


def _strip_lines(obj):
    if isinstance(obj, dict):
        return {k: _strip_lines(v) for k, v in obj.items() if k != "__line__"}
    if isinstance(obj, list):
        return [_strip_lines(v) for v in obj]
    return obj


def _check_limit(where, name, lim):
    if not isinstance(lim, dict) or not lim or set(lim) - LIMIT_FIELDS - {"__line__"}:
        raise SpecError(f"{where}: '{name}' must be a mapping with min and/or max, got {_strip_lines(lim)!r}")
    lim = _strip_lines(lim)
    for k, v in lim.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise SpecError(f"{where}: '{name}.{k}' must be a number, got {v!r}")
    if "min" in lim and "max" in lim and lim["min"] > lim["max"]:
        raise SpecError(f"{where}: '{name}' has min {lim['min']} above max {lim['max']}")
    return lim


def _check_row(path, raw, seen):
    line = raw.get("__line__", "?")
    rid = raw.get("id")
    where = f"{path}:{line}: row '{rid}'"
    if not isinstance(rid, str) or not rid:
        raise SpecError(f"{path}:{line}: row without an 'id'")
    if rid in seen:
        raise SpecError(f"{where}: duplicate id (first at line {seen[rid]})")
    seen[rid] = line
    unknown = set(raw) - ROW_FIELDS
    if unknown:
        raise SpecError(f"{where}: unknown field(s) {sorted(unknown)}; allowed: {sorted(ROW_FIELDS - {'__line__'})}")
    kind = raw.get("kind", "figure")
    if kind not in KINDS:
        raise SpecError(f"{where}: kind '{kind}' is not one of {sorted(KINDS)}")
    status = raw.get("status")
    if status not in STATUSES:
        raise SpecError(f"{where}: status must be one of {sorted(STATUSES)}, got {status!r}")
    if not raw.get("brief_line"):
        raise SpecError(f"{where}: missing 'brief_line' (the brief's wording of this row)")
    if status == "revised" and not str(raw.get("reason", "")).strip():
        raise SpecError(f"{where}: revised row without a 'reason'")
    row = Row(id=rid, kind=kind, status=status, brief_line=raw["brief_line"], line=line,
              reason=str(raw.get("reason", "")).strip())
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
        row.measure, row.bench = raw["measure"], raw["bench"]
        row.condition = _strip_lines(raw.get("condition") or {})
        scope = row.condition.get("corners", "typical")
        if scope not in CORNER_SCOPES:
            raise SpecError(f"{where}: condition.corners '{scope}' is not one of {sorted(CORNER_SCOPES)}")
    return row


def load_spec(path, check_benches=True):
    """Load and validate one spec table; raise SpecError naming file, line and row."""
    path = Path(path)
    try:
        raw = yaml.load(path.read_text(), Loader=_LineLoader)
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file not found") from None
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(raw, dict):
        raise SpecError(f"{path}:1: top level must be a mapping with {sorted(TOP_FIELDS)}")
    unknown = set(raw) - TOP_FIELDS - {"__line__"}
    if unknown:
        raise SpecError(f"{path}: unknown top-level field(s) {sorted(unknown)}")
    for req in ("block", "cell", "rows"):
        if req not in raw:
            raise SpecError(f"{path}: missing top-level '{req}'")
    if not isinstance(raw["rows"], list) or not raw["rows"]:
        raise SpecError(f"{path}: 'rows' must be a non-empty list")
    setup = _strip_lines(raw.get("setup") or {})
    for k, v in setup.items():
        # YAML 1.1 reads 13.56e6 (no sign in the exponent) as a string: catch it here, not in a bench
        if k.endswith(("_Hz", "_F", "_ohm")) and (not isinstance(v, (int, float)) or isinstance(v, bool)):
            raise SpecError(f"{path}: setup.{k} must be a number, got {v!r} (write exponents as 13.56e+6)")
    seen = {}
    rows = [_check_row(path, r, seen) for r in raw["rows"]]
    if check_benches:
        for r in rows:
            if r.kind == "figure" and r.bench not in NON_SPICE_BENCHES \
                    and not (BENCH_DIR / f"{r.bench}.sp.j2").is_file():
                raise SpecError(f"{path}:{r.line}: row '{r.id}': bench '{r.bench}' does not exist "
                                f"(expected {BENCH_DIR / (r.bench + '.sp.j2')})")
    return Spec(path=path, block=raw["block"], cell=raw["cell"],
                setup=setup, rows=rows)


FROZEN = ROOT / "spec" / "frozen.yaml"


def freeze_record(spec):
    """The part of a spec that the milestone freezes: every row's brief figure, limit and status."""
    return {r.id: dict(brief=r.brief, limit=r.limit, status=r.status) for r in spec.rows}


def check_frozen(spec, frozen_path=FROZEN):
    """List every difference between a spec and the milestone freeze (empty list: unchanged)."""
    frozen = yaml.safe_load(Path(frozen_path).read_text())[spec.block]
    now = freeze_record(spec)
    problems = [f"{spec.path}: row '{rid}' of the frozen table is missing" for rid in frozen if rid not in now]
    for rid, rec in now.items():
        line = spec.row(rid).line
        if rid not in frozen:
            # rows may be added after the freeze, as 'added' rows; the brief's rows may not change
            if rec["status"] != "added":
                problems.append(f"{spec.path}:{line}: row '{rid}' is not in the freeze and not marked 'added'")
            continue
        for key in ("brief", "limit", "status"):
            if rec[key] != frozen[rid][key]:
                problems.append(f"{spec.path}:{line}: row '{rid}' {key} is {rec[key]}, frozen at {frozen[rid][key]}")
    return problems
