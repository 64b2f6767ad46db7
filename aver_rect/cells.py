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
