"""The kit's LVS alone fails a copy of the project whose rectifier netlist is damaged in a way the PDK deck cannot
see or that lies just past its tolerance, against the good GDS of the unchanged project (the shared case
c-L1-lvs-ports: its diffs applied with `git apply` to a copy, `layout lvs --block rectifier --gds <good GDS>` run
in the copy, so no rebuild follows the damaged netlist):
  swap_vout_vss     VOUT and VSS swapped on the .subckt line   -> the port order against the spec's pins
  w_one_step        XMN1 w 6u -> 6.01u (one 10 nm step)       -> the deck's W comparison, MN1 named
  ng_three_fingers  XMP1 ng 4 -> 3, same total W              -> the finger count against the layout's
and the unchanged copy passes (the copy itself adds no failure)."""
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from aver_rect import ROOT
from shared_cases import case_dir
from signoff_shared import good_build

CASE = "c-L1-lvs-ports"
# what the LVS reads in the copy: the kit, the block's generator, cell netlists, spec (and the bench templates
# the spec loader finds)
COPY = ("aver_rect", "layout", "cells", "spec", "benches")
DIFFS = ("swap_vout_vss", "w_one_step", "ng_three_fingers")


def _lvs_in_copy(tmp, diff, gds):
    work = tmp / (diff or "unchanged")
    for d in COPY:
        shutil.copytree(ROOT / d, work / d, ignore=shutil.ignore_patterns("__pycache__"))
    if diff:
        subprocess.run(["git", "apply", str(case_dir(CASE) / f"{diff}.diff")], cwd=work, check=True,
                       capture_output=True, text=True)
    env = {**os.environ, "PYTHONPATH": str(work)}
    p = subprocess.run([sys.executable, "-m", "aver_rect.layout", "lvs", "--block", "rectifier", "--gds", str(gds),
                        "--json"], cwd=work, env=env, capture_output=True, text=True)
    try:
        res = json.loads(p.stdout)
    except json.JSONDecodeError:
        pytest.fail(f"{diff}: no JSON from the LVS (rc {p.returncode}):\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return p.returncode, res


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    case_dir(CASE)
    gds = good_build()["gds"]
    tmp = tmp_path_factory.mktemp("lvs_ports")
    with ThreadPoolExecutor(2) as ex:           # two KLayout runs at a time
        out = dict(zip((None,) + DIFFS, ex.map(lambda d: _lvs_in_copy(tmp, d, gds), (None,) + DIFFS)))
    for d, (rc, res) in out.items():
        print(f"{d or 'unchanged'}: exit {rc}, {res['seconds']} s: {res['message']}")
    return out


def test_the_unchanged_copy_passes(runs):
    rc, res = runs[None]
    assert rc == 0 and res["ok"], res["message"]


def test_swapped_ports_fail_naming_both(runs):
    rc, res = runs["swap_vout_vss"]
    assert rc != 0 and not res["ok"]
    # the port order alone: the PDK deck pairs pins by name and matches
    (msg,) = res["problems"]
    assert "VOUT and VSS moved" in msg and ".subckt rectifier RFP RFN VSS VOUT" in msg, msg
    assert "PASS" in res["outcome"]


def test_w_one_step_fails_naming_mn1_and_w(runs):
    rc, res = runs["w_one_step"]
    assert rc != 0 and not res["ok"]
    assert any(p.startswith("device MN1 (sg13_hv_nmos)") and "W layout 6 vs schematic 6.01" in p
               for p in res["problems"]), res["problems"]


def test_three_fingers_fail_naming_mp1_and_its_fingers(runs):
    rc, res = runs["ng_three_fingers"]
    assert rc != 0 and not res["ok"]
    # the finger count alone: the deck compares total W (12 um on both sides) and matches
    (msg,) = res["problems"]
    assert msg.startswith("device MP1 (sg13_hv_pmos)") and "fingers (ng) layout 4 vs schematic 3" in msg, msg
    assert "PASS" in res["outcome"]
