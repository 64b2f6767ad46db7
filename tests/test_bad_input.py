"""Bad input gets one clear line from every entry point, naming the file, row or option and what was expected;
never a traceback, never a silently smaller report, never a number from a failed simulation."""
import subprocess
import sys

import pytest

from aver_rect import ROOT, engine
from aver_rect.__main__ import main
from aver_rect.check import report
from aver_rect.corners import TYPICAL

CELL = ROOT / "cells" / "rectifier.spice"
RECT = ROOT / "spec" / "rectifier.yaml"


def cli(capsys, *argv):
    rc = main(list(argv))
    out, err = capsys.readouterr()
    return rc, out, err


def _spec(tmp_path, old, new):
    text = RECT.read_text()
    assert old in text
    p = tmp_path / "rectifier.yaml"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old,new,message", [
    ("condition: {amplitude_V: [1.5], corners: typical", "condition: {amplitude_V: 1.5, corners: typical",
     "condition 'amplitude_V' must be a non-empty list of numbers such as [1.5], got 1.5"),
    ("corners: typical, temps_C: [27]}", "corners: typical, temp_C: [27]}",
     "condition key 'temp_C' is not a parameter of bench 'rectifier_pce'"),
    ("bench: rectifier_pce\n    condition: {amplitude_V: [1.5], corners: typical",
     "bench: stimulator_pulse\n    condition: {amplitude_V: [1.5], corners: typical",
     "bench 'stimulator_pulse' is not one of this block's benches"),
])
def test_malformed_spec_is_one_line_from_the_cli(tmp_path, capsys, old, new, message):
    rc, out, err = cli(capsys, "run", "--block", str(_spec(tmp_path, old, new)))
    assert rc == 2 and out == ""
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("aver_rect: error: ") and message in lines[0], err
    assert "rectifier.yaml:" in lines[0] and "row 'pce_typ'" in lines[0]


@pytest.mark.parametrize("argv,message", [
    (("run", "--temps", "99"), "--temps 99: no row of spec/rectifier.yaml is held there (its rows hold -40, 27, 125 °C)"),
    (("run", "--temps", "hot"), "--temps hot: expected a comma list of temperatures"),
    (("run", "--corners", "xx/typ"), "unknown MOS corner 'xx': cornerMOShv.lib has tt, ss, ff, sf, fs"),
    (("run", "--corners", "tt/typ/hot"), "unknown RES corner 'hot'"),
    (("run", "--block", "nosuch"), "--block nosuch: no spec/nosuch.yaml (blocks: cascade, hybrid, rectifier, stimulator"),
    (("mc", "--runs", "0"), "--runs 0: at least one Monte Carlo run"),
    (("run", "--cell", "cells/nosuch.spice"), "--cell cells/nosuch.spice: no such netlist"),
])
def test_bad_option_is_one_line(capsys, argv, message):
    rc, out, err = cli(capsys, *argv)
    assert rc == 2 and out == "" and len(err.strip().splitlines()) == 1 and message in err, err


def _one_point_run(tmp_path, cell):
    return engine.run("rectifier", [(TYPICAL, [27.0])], cell=cell, run_dir=tmp_path / "run", progress=lambda s: None)


@pytest.mark.parametrize("edit,cause", [
    # a misspelt model name, a netlist syntax error and a singular matrix each quote ngspice's own words
    (lambda t: t.replace("sg13_hv_pmos", "sg13_hv_pmoss"), "ngspice says 'Error: unknown subckt: xdut.xmp1"),
    (lambda t: t.replace(".ends rectifier", "R1 X\n.ends rectifier"), "ngspice says 'Error: too few nodes: r1 x'"),
    (lambda t: t.replace(".ends rectifier", "Vl1 X Y 0\nVl2 X Y 1\n.ends rectifier"),
     "ngspice says 'Warning: singular matrix:  check node v.xdut.vl1#branch'"),
    # a dead circuit is named as such, not as an unsettled one
    (lambda t: t.replace("XMP1 X Y VOUT VOUT", "XMP1 X Y NC NC").replace("XMP2 Y X VOUT VOUT", "XMP2 Y X NC NC"),
     "output dead: Vout 0 V, the cell does not rectify"),
])
def test_failed_simulation_names_its_cause(tmp_path, edit, cause):
    cell = tmp_path / "cell.spice"
    cell.write_text(edit(CELL.read_text()))
    run = _one_point_run(tmp_path, cell)
    assert run.results and not any(r.ok for r in run.results)
    assert all(cause in r.error for r in run.results), run.results[0].error
    text = report(run.verdicts)
    # every row is still in the report, each a FAIL with the reason; nothing passes on a failed simulation
    assert [v.row.id for v in run.verdicts] == ["pce_typ", "pce_corners", "vout", "ripple", "startup", "stress", "area"]
    assert "PASS" not in text and cause in text and not run.passed


def test_hand_analysis_bad_spec_is_one_line(tmp_path):
    spec = tmp_path / "rectifier.yaml"
    spec.write_text(RECT.read_text().replace("rows:\n", "rows: [\n", 1))
    r = subprocess.run([sys.executable, str(ROOT / "analysis" / "hand_analysis.py"), "--spec", str(spec),
                        "--out", str(tmp_path / "h.md")], capture_output=True, text=True)
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1 and "not valid YAML" in r.stderr, r.stderr


def test_make_tools_names_the_tool_it_cannot_get(tmp_path):
    # every tool on PATH but Magic, which Debian 13 does not serve: make tools stops and names it
    import os
    import shutil
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for t in ("ngspice", "xschem", "netgen", "klayout", "openvaf"):
        os.symlink(shutil.which(t), bin_dir / t)
    env = dict(os.environ, PATH=f"{bin_dir}:/usr/bin:/bin")
    r = subprocess.run(["make", "-s", "tools"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "error: magic not on PATH: Debian 13 and PyPI serve no magic; it comes with the chip machine image" \
        in r.stdout + r.stderr, r.stdout + r.stderr
