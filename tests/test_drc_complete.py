"""The PDK DRC gives a verdict only from a complete run: every rule table of the full deck (main tables, maximal,
antenna; density aside) reported. Real KLayout on the rectifier's GDS plus one Metal1 strip 0.10 um wide
(rule M1.a: >= 0.16 um); a rule table's process killed as an out-of-memory kill would (exit 137), tables left
out by a deck switch, and a hung run (a stand-in `klayout` that never answers) must each fail, naming what is
missing. Three DRC runs in all, one after another."""
import json
import os
import subprocess
import sys
import time

import pytest

from aver_rect import layout as L
from aver_rect import magic
from shared_cases import case_dir
from signoff_shared import good_build

CASE = "c-D1-drc-complete"


@pytest.fixture(scope="module")
def strip_gds(tmp_path_factory):
    """The good GDS plus the case's Metal1 strip 0.10 um wide."""
    out = tmp_path_factory.mktemp("drc") / "strip.gds"
    subprocess.run([magic.KPY, str(case_dir(CASE) / "add_m1_strip.py"), good_build()["gds"], str(out)], check=True)
    return out


def _harness_env(tmp_path, die=None):
    """The environment with the case's harness first on PATH as `klayout` (it kills the rule table `die`)."""
    d = tmp_path / "bin"
    d.mkdir()
    (d / "klayout").symlink_to(case_dir(CASE) / "klayout_dies_on_table.sh")
    env = dict(os.environ, PATH=f"{d}{os.pathsep}{os.environ['PATH']}")
    if die:
        env["DIE_TABLE"] = die
    return env


def _run(args, env=None):
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=L.ROOT, env=env)


def test_the_full_deck_comes_from_the_pdk():
    """The table list is run_drc.py's own: every rule file of the deck's folders, plus maximal and antenna,
    density left out; a switch that drops tables drops exactly the PDK's tables of that folder."""
    log = L.BUILD / "rectifier" / "drc_tables" / "tables.log"
    full = L.drc_tables(L.DRC_DECK, log)
    decks = L.RUN_DRC.parent / "rule_decks"
    beol = {"_".join(f.stem.split("_")[2:]) for f in (decks / "beol").glob("*.drc")}
    files = {"_".join(f.stem.split("_")[2:]) for d in ("feol", "beol", "forbidden", "geometry", "pin")
             for f in (decks / d).glob("*.drc")}
    assert "metal1" in beol and "activ" in files
    assert set(full) == files | {"antenna", "sg13g2_maximal"}
    assert set(full) - set(L.drc_tables([*L.DRC_DECK, "--no_beol"], log)) == beol
    assert set(full) - set(L.drc_tables([*L.DRC_DECK, "--disable_extra_rules"], log)) == {"sg13g2_maximal"}


def test_m1_strip_fails_naming_m1a(strip_gds):
    """CLI on the GDS with the strip: non-zero exit naming M1.a, from a run in which every table reported."""
    p = _run(["-m", "aver_rect.layout", "drc", "--gds", str(strip_gds), "--json"])
    assert p.returncode != 0, p.stdout + p.stderr
    r = json.loads(p.stdout)
    assert not r["ok"] and r["rules"] == {"M1.a": 1}, r["message"]
    assert "M1.a" in r["message"]
    assert set(r["tables"]) == set(L.drc_tables(L.DRC_DECK, L.BUILD / "rectifier" / "drc_tables" / "tables.log"))


def test_a_killed_table_is_no_verdict(strip_gds, tmp_path):
    """The metal1 table's process killed (exit 137): the other tables find nothing and run_drc.py says Passed;
    the kit exits non-zero naming metal1 as dead, and never names a verdict."""
    p = _run(["-m", "aver_rect.layout", "drc", "--gds", str(strip_gds)], _harness_env(tmp_path))
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert "rule table metal1 died (non-zero exit status 137)" in out, out
    assert "PASS" not in out and "violations" not in out, out


def test_a_table_killed_or_switched_off_is_named(strip_gds, tmp_path):
    """Another table killed (antenna, a deck of its own) while --no_feol --no_beol switch off every FEOL and BEOL
    table: each is named, the dead one as dead, the switched-off ones as not run."""
    code = ("import sys; from aver_rect import layout as L\n"
            f"L.drc('rectifier', {str(strip_gds)!r}, run_dir={str(tmp_path / 'run')!r}, "
            "deck_switches=('--no_feol', '--no_beol'))\n")
    p = _run(["-c", code], _harness_env(tmp_path, die="antenna"))
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "FlowError: drc: no verdict" in out, out
    assert "rule table antenna died (non-zero exit status 137)" in out, out
    off = set(L.drc_tables(L.DRC_DECK, tmp_path / "t.log")) - set(
        L.drc_tables([*L.DRC_DECK, "--no_feol", "--no_beol"], tmp_path / "t.log"))
    assert {"metal1", "via1", "activ", "gatpoly"} <= off
    named = out.split("rule tables ")[1].split(" not run")[0].split(", ")
    assert set(named) == off, out


def _hanging_klayout(tmp_path, then=None):
    """A stand-in `klayout` that writes its pid and never answers; with `then`, only its first call hangs and
    every later call exits with `then`."""
    d = tmp_path / "bin"
    d.mkdir()
    k = d / "klayout"
    first = f'[ -e {tmp_path}/hung ] && exit {then}\n' if then is not None else ""
    k.write_text(f"#!/bin/bash\n{first}echo $$ >> {tmp_path}/pids; touch {tmp_path}/hung\nexec sleep 600\n")
    k.chmod(0o755)
    return dict(os.environ, PATH=f"{d}{os.pathsep}{os.environ['PATH']}")


def _alive(pid):
    """The process runs (a killed one not yet reaped by its new parent counts as gone)."""
    for _ in range(20):
        try:
            state = open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[0]
        except FileNotFoundError:
            return False
        if state in "ZX":
            return False
        time.sleep(0.1)
    return True


@pytest.mark.parametrize("then", [None, 1])
def test_a_hung_run_is_killed_rerun_once_and_never_passes(tmp_path, then):
    """A run that writes nothing for its stall limit is killed with all its processes (the stand-in's sleep too)
    and run again once; a second hang, or a re-run that cannot run the deck, is no verdict."""
    code = ("from aver_rect import layout as L\n"
            f"L.drc('rectifier', {good_build()['gds']!r}, run_dir={str(tmp_path / 'run')!r}, stall=2)\n")
    p = _run(["-c", code], _hanging_klayout(tmp_path, then))
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "FlowError: drc: no verdict" in out, out
    assert "drc: run 1 hung" in out and "no output for 2 s" in out, out
    if then is None:
        assert "2 runs hung" in out, out
    else:
        assert "rule tables" in out and "not run" in out, out
    pids = [int(x) for x in (tmp_path / "pids").read_text().split()]
    assert len(pids) == (2 if then is None else 1)
    assert not any(_alive(x) for x in pids), "a killed run left a process behind"


def test_stall_limit_is_silence_not_wall_time(tmp_path):
    """A tool that keeps writing runs past the stall limit untouched (a slow machine keeps its verdict); one that
    falls silent just past it is killed, with its child."""
    t0 = time.time()
    rc, _ = magic.run_tool("t", ["bash", "-c", "for i in $(seq 8); do echo $i; sleep 0.4; done"],
                           tmp_path / "talk.log", tmp_path, None, stall=1.5)
    assert rc == 0 and time.time() - t0 > 3
    with pytest.raises(magic.Hung, match="no output for 1.5 s"):
        magic.run_tool("t", ["bash", "-c", f"echo start; sleep 600 & echo $! > {tmp_path}/child; wait"],
                       tmp_path / "quiet.log", tmp_path, None, stall=1.5)
    assert not _alive(int((tmp_path / "child").read_text()))
