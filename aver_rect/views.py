"""Small committed views generated from the cell netlist: the xschem symbol of the rectifier.

    python -m aver_rect.views          (writes layout/views/rectifier.sym)
"""
import re
import sys
from pathlib import Path

from . import ROOT

CELL = ROOT / "cells" / "rectifier.spice"
SYM = ROOT / "layout" / "views" / "rectifier.sym"
# side and direction of each pin on the symbol
PIN_SIDE = {"RFP": ("left", "in"), "RFN": ("left", "in"), "VOUT": ("right", "out"), "VSS": ("bottom", "inout")}


def subckt_pins(netlist, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {name}")
    return m.group(1).split()


def symbol(name="rectifier", netlist=CELL):
    """xschem symbol text; pins in the subckt's order so `@pinlist` netlists exactly like the cell."""
    pins = subckt_pins(netlist, name)
    unknown = set(pins) - set(PIN_SIDE)
    if unknown:
        raise ValueError(f"{netlist}: pins {sorted(unknown)} have no place on the symbol (PIN_SIDE)")
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           "L 4 -60 -40 60 -40 {}", "L 4 -60 40 60 40 {}", "L 4 -60 -40 -60 40 {}", "L 4 60 -40 60 40 {}",
           "T {@symname} -40 -6 0 0 0.3 0.3 {}", "T {@name} 65 -55 0 0 0.2 0.2 {}"]
    left = [p for p in pins if PIN_SIDE[p][0] == "left"]
    for p in pins:
        side, direction = PIN_SIDE[p]
        if side == "left":
            y = -20 + 40 * left.index(p) / max(1, len(left) - 1)
            x0, x1, tx = -80, -60, (-55, y - 4, 0, 0)
        elif side == "right":
            y, x0, x1, tx = 0, 80, 60, (55, -4, 0, 1)
        else:
            y, x0, x1, tx = None, 0, 0, (4, 22, 0, 0)
        if y is None:      # bottom pin
            out.append("L 7 0 40 0 60 {}")
            out.append(f"B 5 -2.5 57.5 2.5 62.5 {{name={p} dir={direction}}}")
        else:
            out.append(f"L 7 {x0} {y:g} {x1} {y:g} {{}}")
            out.append(f"B 5 {x0 - 2.5} {y - 2.5:g} {x0 + 2.5} {y + 2.5:g} {{name={p} dir={direction}}}")
            tx = (tx[0], y - 4, tx[2], tx[3])
        out.append(f"T {{{p}}} {tx[0]:g} {tx[1]:g} 0 {tx[3]} 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    SYM.parent.mkdir(parents=True, exist_ok=True)
    SYM.write_text(symbol())
    print(f"wrote {SYM}")


if __name__ == "__main__":
    sys.exit(main())
