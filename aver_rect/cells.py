"""Read device sizes from our cell netlists (so benches and analysis follow the drawn cell)."""
import re
from pathlib import Path

from . import ROOT

RECTIFIER = ROOT / "cells" / "rectifier.spice"


def _par(line, key):
    m = re.search(rf"\b{key}=([\d.]+)u?\b", line)
    if not m:
        raise ValueError(f"no '{key}=' in netlist line: {line.strip()}")
    return float(m.group(1))


def rectifier_sizes(path=RECTIFIER):
    """W, L, fingers of the NMOS/PMOS (µm) and the load cap plate w, l, m, from the rectifier netlist."""
    sizes = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("XMN1 "):
            sizes.update(wn=_par(line, "w"), ln=_par(line, "l"), ngn=_par(line, "ng"))
        elif line.startswith("XMP1 "):
            sizes.update(wp=_par(line, "w"), lp=_par(line, "l"), ngp=_par(line, "ng"))
        elif line.startswith("XCL "):
            sizes.update(cw=_par(line, "w"), cl=_par(line, "l"), cm=_par(line, "m"))
    missing = {"wn", "wp", "cw"} - set(sizes)
    if missing:
        raise ValueError(f"{path}: XMN1, XMP1 or XCL not found (missing {sorted(missing)})")
    return sizes


# ---------------------------------------------------------------- every device of a cell, flattened
# PDK primitives by subcircuit name: the kind and the order of their terminals
PRIMITIVES = {"sg13_hv_nmos": ("mos", "dgsb"), "sg13_hv_pmos": ("mos", "dgsb"),
              "sg13_lv_nmos": ("mos", "dgsb"), "sg13_lv_pmos": ("mos", "dgsb"),
              "cap_cmim": ("cap", "pm"), "rhigh": ("res", "abw"), "rppd": ("res", "abw"), "rsil": ("res", "abw"),
              "isolbox": ("dio", "iwb")}


class NetlistError(ValueError):
    """A cell netlist the flattener cannot read: file, line, why."""


def read_subckts(path, found=None):
    """{name: (pins, [(instance, nodes, subckt, file:line)])} of a netlist and the files it .includes
    (relative to the including file, as ngspice reads them). Continuation lines ('+') are joined."""
    found = {} if found is None else found
    path = Path(path)
    lines, cur = [], None
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.split(";")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + s[1:], lines[-1][1])
        elif s and not s.startswith("*"):
            lines.append((s, n))
    for s, n in lines:
        tok = s.split()
        key = tok[0].lower()
        if key == ".include":
            read_subckts(path.parent / tok[1].strip("'\""), found)
        elif key == ".subckt":
            pins = [t for t in tok[2:] if "=" not in t]
            cur = found[tok[1].lower()] = (pins, [])
        elif key == ".ends":
            cur = None
        elif key[0] == "x":
            if cur is None:
                raise NetlistError(f"{path}:{n}: instance outside a .subckt: {s}")
            words = [t for t in tok[1:] if "=" not in t]
            cur[1].append((tok[0], words[:-1], words[-1].lower(), f"{path.name}:{n}"))
    return found


def flat_devices(path, top, nets, prefix="xdut"):
    """Every PDK device under subckt `top` of netlist `path`: [(name, kind, {terminal: node})], with the top
    pins mapped by name to the bench's nets (`nets`: {pin: net}) and internal nodes named as ngspice names
    them (xdut.xs1.x). Ground is '0'."""
    subs = read_subckts(path)
    if top.lower() not in subs:
        raise NetlistError(f"{path}: no .subckt {top}")
    nets = {k.lower(): v.lower() for k, v in nets.items()}
    pins = [p.lower() for p in subs[top.lower()][0]]
    if set(pins) != set(nets):
        raise NetlistError(f"{path}: .subckt {top} pins {pins}, the bench connects {sorted(nets)}")
    out = []

    def walk(name, conn, inst_prefix):
        pins, insts = subs[name]
        if len(pins) != len(conn):
            raise NetlistError(f"{path}: {name} has {len(pins)} pins, instantiated with {len(conn)}")
        local = dict(zip((p.lower() for p in pins), conn))

        def node(n):
            n = n.lower()
            return local.get(n, "0" if n in ("0", "gnd") else f"{inst_prefix}.{n}")
        for inst, nodes, sub, where in insts:
            mapped = [node(x) for x in nodes]
            if sub in PRIMITIVES:
                kind, terms = PRIMITIVES[sub]
                if len(mapped) != len(terms):
                    raise NetlistError(f"{where}: {inst} ({sub}) has {len(mapped)} nodes, expected {len(terms)}")
                out.append((f"{inst_prefix}.{inst.lower()}".split(".", 1)[1], kind, dict(zip(terms, mapped))))
            elif sub in subs:
                walk(sub, mapped, f"{inst_prefix}.{inst.lower()}")
            else:
                raise NetlistError(f"{where}: {inst} calls '{sub}', neither a subckt of the cell nor a PDK device")
    walk(top.lower(), [nets[p] for p in pins], prefix)
    return out


def stress_lets(devices):
    """ngspice control lines: per device its largest terminal voltage over the whole transient
    (MOS: |Vgs| |Vds| |Vgd| |Vdb| |Vsb|; cap: |V|), as vectors st_<dev> / cv_<dev>; returns (lines, mos, caps)."""
    def v(n):
        return "0" if n == "0" else f"v({n})"
    lines, mos, caps = [], [], []
    for name, kind, t in devices:
        tag = name.replace(".", "_")
        if kind == "mos":
            pairs = (("g", "s"), ("d", "s"), ("g", "d"), ("d", "b"), ("s", "b"))
            terms = [f"vecmax(abs({v(t[a])}-{v(t[b])}))" for a, b in pairs if t[a] != t[b]]
            if not terms:           # every terminal on one net (a dummy): no voltage across it
                continue
            expr = terms[0]
            for x in terms[1:]:
                expr = f"max({expr}, {x})"
            lines.append(f"let st_{tag} = {expr}")
            mos.append(f"st_{tag}")
        elif kind == "cap" and t["p"] != t["m"]:
            lines.append(f"let cv_{tag} = vecmax(abs({v(t['p'])}-{v(t['m'])}))")
            caps.append(f"cv_{tag}")
    return lines, mos, caps
