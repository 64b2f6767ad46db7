"""Committed small views are the output of their generators, and the symbol netlists like the cell."""
import subprocess

from aver_rect import views


def test_symbol_is_current():
    assert views.SYM.read_text() == views.symbol(), "layout/views/rectifier.sym is stale: python -m aver_rect.views"


def test_xschem_netlists_the_symbol_with_the_cell_pin_order(tmp_path):
    labels = {"RFP": ("-20 -20", "AP"), "RFN": ("-20 20", "AN"), "VOUT": ("140 0", "OUTX"), "VSS": ("60 60", "GNDX")}
    sch = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"C {{{views.SYM}}} 60 0 0 0 {{name=x1}}"]
    for i, (pos, lab) in enumerate(labels.values()):
        sch.append(f"C {{lab_pin.sym}} {pos} 0 0 {{name=l{i} lab={lab}}}")
    (tmp_path / "tb.sch").write_text("\n".join(sch) + "\n")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "tb.sch"], cwd=tmp_path, timeout=120,
                   capture_output=True)
    line = next(l for l in (tmp_path / "tb.spice").read_text().splitlines() if l.lower().startswith("x1 "))
    pins = views.subckt_pins(views.CELL, "rectifier")
    assert line.split() == ["x1"] + [labels[p][1] for p in pins] + ["rectifier"]
