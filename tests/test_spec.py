"""Spec loader on good and deliberately broken tables, and the milestone freeze."""
import re

import pytest

from aver_rect import ROOT
from aver_rect.spec import SpecError, check_frozen, load_block_spec, load_spec, spec_path

RECT = ROOT / "spec" / "rectifier.yaml"
STIM = ROOT / "spec" / "stimulator.yaml"


def test_good_specs_load():
    rect = load_spec(RECT)
    stim = load_spec(STIM)
    assert {r.id for r in rect.rows} >= {"setup", "input_range", "pce_typ", "pce_corners", "vout", "ripple",
                                         "startup", "area"}
    assert {r.id for r in stim.rows} >= {"dac", "accuracy", "charge_imbalance", "quiescent"}
    assert rect.row("pce_typ").limit == {"min": 50}
    assert rect.setup["frequency_Hz"] == 13.56e6


def _broken(tmp_path, old, new, count=1):
    text = RECT.read_text()
    assert old in text, f"fixture edit target {old!r} not in {RECT}"
    p = tmp_path / "rectifier.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text.replace(old, new, count))
    return p


def _line_of(path, needle):
    for i, line in enumerate(path.read_text().splitlines(), 1):
        if needle in line:
            return i
    raise AssertionError(needle)


@pytest.mark.parametrize("old,new,message,row", [
    ("    figure: Vout\n", "    figure: Vout\n    colour: red\n", r"unknown field\(s\) \['colour'\]", "vout"),
    ("    unit: V\n    measure: vout\n", "    measure: vout\n", r"missing 'unit'", "vout"),
    ("    limit: {min: 1.0, max: 3.0}", "    limit: {min: 3.0, max: 1.0}", r"min 3.0 above max 1.0", "input_range"),
    ("bench: rectifier_pce\n    condition: {amplitude_V: [1.5], corners: typical",
     "bench: rectifier_nosuch\n    condition: {amplitude_V: [1.5], corners: typical",
     r"bench 'rectifier_nosuch' is not one of this block's benches \(rectifier_pce, rectifier_device_iv", "pce_typ"),
    # a row pointed at an existing bench of another block is refused, not dropped from the report
    ("bench: rectifier_pce\n    condition: {amplitude_V: [1.5], corners: typical",
     "bench: stimulator_pulse\n    condition: {amplitude_V: [1.5], corners: typical",
     r"bench 'stimulator_pulse' is not one of this block's benches", "pce_typ"),
    # a scalar where a list is meant, and a misspelt condition key, are named with what was expected
    ("condition: {amplitude_V: [1.5], corners: typical", "condition: {amplitude_V: 1.5, corners: typical",
     r"condition 'amplitude_V' must be a non-empty list of numbers such as \[1.5\], got 1.5", "pce_typ"),
    ("corners: typical, temps_C: [27]}", "corners: typical, temp_C: [27]}",
     r"condition key 'temp_C' is not a parameter of bench 'rectifier_pce' \(allowed: .*temps_C", "pce_typ"),
    ("    measure: vout\n", "    measure: vout_avg\n", r"measure 'vout_avg' is not echoed by bench 'rectifier_pce'", "vout"),
    ("    status: revised\n", "    status: revisd\n", r"status must be one of", "ripple"),
    ("  - id: vout\n", "  - id: pce_typ\n", r"duplicate id", "pce_typ"),
    ("limit: {min: 50}", "limit: {min: fifty}", r"'limit.min' must be a number", "pce_typ"),
    ("corners: typical", "corners: slowest", r"condition.corners 'slowest'", "pce_typ"),
])
def test_broken_spec_names_file_line_and_row(tmp_path, old, new, message, row):
    p = _broken(tmp_path, old, new)
    with pytest.raises(SpecError) as e:
        load_spec(p)
    msg = str(e.value)
    assert re.search(message, msg), msg
    assert f"row '{row}'" in msg, msg
    assert re.search(rf"{re.escape(str(p))}:\d+", msg), f"no line number in: {msg}"


def test_error_line_points_at_the_row(tmp_path):
    p = _broken(tmp_path, "    figure: Vout\n", "    figure: Vout\n    colour: red\n")
    with pytest.raises(SpecError, match=rf"{re.escape(str(p))}:{_line_of(p, '- id: vout')}: row 'vout'"):
        load_spec(p)


def test_revised_row_without_reason_fails(tmp_path):
    text = RECT.read_text()
    start = text.index("    reason: >-")
    end = text.index("\n  - id: startup")
    p = tmp_path / "rectifier.yaml"
    p.write_text(text[:start] + text[end + 1:])
    with pytest.raises(SpecError, match=r"row 'ripple': revised row without a 'reason'"):
        load_spec(p)


def test_confirmed_row_must_equal_brief(tmp_path):
    p = _broken(tmp_path, "    limit: {min: 50}", "    limit: {min: 45}")
    with pytest.raises(SpecError, match=r"row 'pce_typ': status 'confirmed' but limit"):
        load_spec(p)


def test_unsigned_exponent_is_caught(tmp_path):
    p = _broken(tmp_path, "13.56e+6", "13.56e6")
    with pytest.raises(SpecError, match=r"setup.frequency_Hz must be a number"):
        load_spec(p)


def test_malformed_yaml(tmp_path):
    p = _broken(tmp_path, "rows:\n", "rows: [\n")
    with pytest.raises(SpecError, match=rf"{re.escape(str(p))}:\d+:\d+: not valid YAML"):
        load_spec(p)


def test_specs_match_the_freeze():
    # every row of every block is frozen from its first landing, added rows included
    from aver_rect.spec import blocks, spec_path
    for block in blocks():
        assert check_frozen(load_spec(spec_path(block))) == [], block


def test_freeze_catches_an_edited_added_limit(tmp_path):
    p = _broken(tmp_path, "    limit: {max: 3.3}\n    status: added", "    limit: {max: 3.6}\n    status: added")
    problems = check_frozen(load_spec(p))
    assert len(problems) == 1 and "row 'stress' limit is {'max': 3.6}, frozen at {'max': 3.3}" in problems[0]


def test_a_run_refuses_a_spec_that_departs_from_the_freeze(tmp_path):
    p = _broken(tmp_path, "    limit: {max: 3.3}\n    status: added", "    limit: {max: 3.6}\n    status: added")
    with pytest.raises(SpecError, match=r"departs from the freeze.*row 'stress' limit is \{'max': 3.6\}, "
                                        r"frozen at \{'max': 3.3\}"):
        load_block_spec(p)
    from aver_rect.__main__ import main
    assert main(["run", "--block", str(p)]) == 2          # the CLI refuses before any simulation


def test_freeze_catches_an_edited_limit(tmp_path):
    # a revised row may move its limit only through the freeze: editing it is caught
    p = _broken(tmp_path, "    limit: {max: 300}", "    limit: {max: 350}")
    problems = check_frozen(load_spec(p))
    assert len(problems) == 1 and "row 'ripple' limit is {'max': 350}, frozen at {'max': 300}" in problems[0]


def test_freeze_catches_a_dropped_row(tmp_path):
    text = RECT.read_text()
    start = text.index("  - id: startup")
    end = text.index("  - id: area")
    p = tmp_path / "rectifier.yaml"
    p.write_text(text[:start] + text[end:])
    assert any("row 'startup' of the frozen table is missing" in m for m in check_frozen(load_spec(p)))


def test_freeze_catches_a_quiet_revision(tmp_path):
    # turning a confirmed row into a revised one after the milestone is caught even with a reason
    p = _broken(tmp_path, "    limit: {min: 50}\n    status: confirmed",
                "    limit: {min: 45}\n    status: revised\n    reason: because")
    assert any("row 'pce_typ' limit" in m for m in check_frozen(load_spec(p)))


NEW_RIPPLE = """  - id: ripple_whole
    brief_line: "Ripple: at most 100 mV"
    figure: ripple again
    unit: mV
    measure: ripple
    bench: hybrid_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    brief: {max: 100}
    limit: {max: %s}
    status: %s
    reason: the droop at 3.0 V
  - id: startup
"""


@pytest.mark.parametrize("limit,status,refused", [("100.01", "revised", True), ("100", "confirmed", False)])
def test_a_row_landing_after_the_milestone_is_never_revised(tmp_path, limit, status, refused):
    """The one revision was milestone 1's: a row landing later (not in the freeze yet) with a limit eased past the
    brief's by 0.01 mV is refused at load, naming its status line; the same row at the brief's limit loads."""
    p = _block_edit(tmp_path, "hybrid", "  - id: startup\n", NEW_RIPPLE % (limit, status))
    if refused:
        msg = _refused(p, r"row 'ripple_whole' is revised after milestone 1: a limit of the requirement is never eased")
        assert f"{p}:{_line_of(p, 'status: revised')}: row 'ripple_whole'" in msg, msg
    else:
        assert load_block_spec(p).row("ripple_whole").limit == {"max": 100}


def test_the_freeze_holds_one_revision_and_refuses_a_second(tmp_path):
    """The freeze holds exactly the milestone-1 revision (rectifier ripple, the requirement's 100 mV printed
    beside it as the brief); a freeze with a second revised row is refused for every block, naming both."""
    import yaml
    from aver_rect.spec import FROZEN
    whole = yaml.safe_load(FROZEN.read_text())
    revised = {(b, r): rec for b, rows in whole.items() for r, rec in rows.items() if rec.get("status") == "revised"}
    assert list(revised) == [("rectifier", "ripple")]
    assert revised[("rectifier", "ripple")]["brief"] == {"max": _requirement()["ripple"]} == load_spec(RECT).row(
        "ripple").brief
    whole["hybrid"]["ripple"]["status"] = "revised"
    two = tmp_path / "frozen.yaml"
    two.write_text(yaml.safe_dump(whole, sort_keys=False))
    for block in ("rectifier", "stimulator"):
        problems = check_frozen(load_spec(spec_path(block)), two)
        assert any(f"{two}: 2 revised rows (rectifier.ripple, hybrid.ripple)" in m for m in problems), problems


# ---------------------------------------------------------------- conditions and setup are frozen too
def _edited(tmp_path, find, put, row):
    """A copy of the rectifier spec with one edit: the text as given where the spec still holds it, else the same
    change made on the named row's (or the setup's) values, so the edit keeps its meaning as the spec moves on."""
    import yaml
    text = RECT.read_text()
    p = tmp_path / "rectifier.yaml"
    if find in text:
        p.write_text(text.replace(find, put, 1))
        return p
    old, new = yaml.safe_load(find), yaml.safe_load(put)
    data = yaml.safe_load(text)
    target = data["setup"] if row == "setup" else next(r for r in data["rows"] if r["id"] == row)
    changed = False
    for key, value in new.items():
        if old.get(key) == value:
            continue
        if isinstance(value, dict):
            for k, v in value.items():
                if old[key].get(k) != v:
                    target[key][k], changed = v, True
        else:
            target[key], changed = value, True
    assert changed, f"edit of row {row} changes nothing: {find!r} -> {put!r}"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


def test_case_p1_every_narrowed_condition_and_setup_edit_is_refused(tmp_path):
    """Each edit of the case narrows what a row is judged over or moves the setup: the run refuses the spec
    before any simulation, naming the row or the setup key."""
    from shared_cases import case_yaml
    edits = case_yaml("c-P1-spec-conditions", "edits.yaml")
    assert len(edits) == 5
    for k, e in enumerate(edits):
        (tmp_path / str(k)).mkdir()
        p = _edited(tmp_path / str(k), e["find"], e["put"], e["row"])
        assert load_spec(p)                                       # a well-formed spec ...
        with pytest.raises(SpecError) as err:                     # ... that departs from the freeze
            load_block_spec(p)
        msg = str(err.value)
        named = f"row '{e['row']}'" if e["row"] != "setup" else "setup."
        assert "departs from the freeze" in msg and named in msg and re.search(rf"{re.escape(str(p))}:\d+", msg), msg
    from aver_rect.__main__ import main
    assert main(["run", "--block", str(p)]) == 2                  # the CLI refuses before any simulation


@pytest.mark.parametrize("old,new,message", [
    # each side of a condition: an amplitude, a temperature, the corner scope, an added key, a setup value
    ("condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}\n    brief: {max: 20}",
     "condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5], corners: all, temps_C: [-40, 27, 125]}\n    brief: {max: 20}",
     r"row 'startup' condition amplitude_V .* leaves out \[3.0\]"),
    ("condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}\n    brief: {max: 20}",
     "condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27]}\n    brief: {max: 20}",
     r"row 'startup' condition temps_C .* leaves out \[125.0\]"),
    ("condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}\n    brief: {min: 1.0}",
     "condition: {amplitude_V: [1.5], corners: [tt/typ, ss/wcs, ff/bcs], temps_C: [-40, 27, 125]}\n    brief: {min: 1.0}",
     r"row 'vout' condition corners is .*, frozen at all"),
    ("condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}\n    brief: {min: 1.0}",
     "condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125], load_ohm: [5.0e+3]}\n    brief: {min: 1.0}",
     r"row 'vout' condition 'load_ohm' \[5000.0\] is not in the frozen condition"),
    ("  load_cap_F: 40.0e-12", "  load_cap_F: 40.1e-12", r"setup.load_cap_F is 4.01e-11, frozen at 4(.0)?e-11"),
    ("  load_ohm: 20.0e+3\n", "  load_ohm: 20.0e+3\n  extra_V: 1.0\n", r"setup.extra_V = 1.0 is not in the frozen setup"),
])
def test_freeze_refuses_each_narrowed_condition(tmp_path, old, new, message):
    p = _broken(tmp_path, old, new)
    with pytest.raises(SpecError, match=message):
        load_block_spec(p)


def test_freeze_takes_a_widened_condition(tmp_path):
    """A row may be judged over more than the freeze holds (an added amplitude or temperature), never less."""
    p = _broken(tmp_path, "condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}\n    brief: {min: 1.0}",
                "condition: {amplitude_V: [1.5, 2.0], corners: all, temps_C: [-40, 0, 27, 125]}\n    brief: {min: 1.0}")
    assert load_block_spec(p).row("vout").values("amplitude_V") == [1.5, 2.0]


# ---------------------------------------------------------------- what a row measures, its corners and its checks
def _block_edit(tmp_path, block, old, new):
    """A copy of a block's spec with one text edit (the text must be there exactly once)."""
    text = spec_path(block).read_text()
    assert text.count(old) == 1, f"{block}: {old!r} found {text.count(old)} times"
    p = tmp_path / block / f"{block}.yaml"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text.replace(old, new))
    return p


def _refused(p, *patterns):
    """The run refuses the spec before any simulation; the message names the file and line and each pattern."""
    assert load_spec(p)                                           # well-formed ...
    with pytest.raises(SpecError) as err:                         # ... but departs from the freeze
        load_block_spec(p)
    msg = str(err.value)
    assert "departs from the freeze" in msg and re.search(rf"{re.escape(str(p))}:\d+: ", msg), msg
    for pat in patterns:
        assert re.search(pat, msg), f"{pat!r} not in {msg}"
    return msg


def _row_measure(tmp_path, block, row, new):
    """A copy of a block's spec whose row measures another key of the same bench; (path, line of the edit)."""
    text = spec_path(block).read_text()
    j = text.index("    measure: ", text.index(f"  - id: {row}\n"))
    k = text.index("\n", j)
    p = tmp_path / f"{block}.yaml"
    p.write_text(text[:j] + f"    measure: {new}" + text[k:])
    return p, text[:j].count("\n") + 1


@pytest.mark.parametrize("block", ["rectifier", "hybrid", "cascade", "stimulator"])
def test_freeze_refuses_a_library_dropped_and_takes_one_added(block, tmp_path):
    """Each library a block's corners run over: without it "every corner" is fewer corners, which the run
    refuses, naming the libraries line and the corners left out; a library added (more corners) is taken."""
    spec = load_spec(spec_path(block))
    libs = f"libraries: [{', '.join(spec.libraries)}]"
    for lib in spec.libraries[1:]:                                  # mos is required by the loader itself
        fewer = [x for x in spec.libraries if x != lib]
        p = _block_edit(tmp_path / f"no_{lib}", block, libs, f"libraries: [{', '.join(fewer)}]")
        line = next(i for i, s in enumerate(p.read_text().splitlines(), 1) if "libraries:" in s)
        msg = _refused(p, rf"{re.escape(str(p))}:{line}: row\(s\) .* judged over \d+ corners .*the freeze holds "
                          rf"\d+: \d+ left out \(.*{lib == 'cap' and '/bcs/' or '/bcs'}")
        assert all(f"'{r.id}'" in msg for r in spec.spice_rows() if r.scope == "all"), msg
    if spec.libraries != ["mos", "cap", "res"]:
        assert load_block_spec(_block_edit(tmp_path / "more", block, libs, "libraries: [mos, cap, res]"))


@pytest.mark.parametrize("block,row,other", [
    ("rectifier", "stress", "n_vgs"),           # the NMOS |Vgs| alone for the largest of every kind
    ("rectifier", "pce_corners", "vout"),
    ("hybrid", "aux_current", "iaux_uA"),
    ("cascade", "sys_rail_min", "rail_max"),
    ("stimulator", "accuracy", "i_cath_uA"),
])
def test_freeze_refuses_a_row_measuring_another_figure(block, row, other, tmp_path):
    p, line = _row_measure(tmp_path, block, row, other)
    _refused(p, rf"{re.escape(str(p))}:{line}: row '{row}' measure is '{other}', frozen at ")


def test_freeze_refuses_another_bench_unit_or_kind(tmp_path):
    p = _broken(tmp_path, "    unit: mV\n", "    unit: V\n")
    _refused(p, r"row 'ripple' unit is 'V', frozen at 'mV'")
    # another bench that echoes the same key (given it here): the row measures something else
    p = _broken(tmp_path / "b", "    keys: [ron_n, ron_p, irev_n, irev_p]", "    keys: [ron_n, ron_p, irev_n, irev_p, pce]")
    text = p.read_text()
    i = text.index("  - id: pce_typ\n")
    p.write_text(text[:i] + text[i:].replace("    bench: rectifier_pce\n    condition: {amplitude_V: [1.5], corners: typical",
                                             "    bench: rectifier_device_iv\n    condition: {corners: typical", 1))
    _refused(p, r"row 'pce_typ' bench is 'rectifier_device_iv', frozen at 'rectifier_pce'")
    # a figure row made a range row is no longer judged
    p = _broken(tmp_path / "k", "  - id: pce_corners\n", "  - id: pce_corners\n    kind: range\n")
    _refused(p, r"row 'pce_corners' kind is 'range', frozen at 'figure'")


@pytest.mark.parametrize("block", ["rectifier", "hybrid", "cascade"])
def test_freeze_holds_each_check_just_past_and_just_inside(block, tmp_path):
    """Every validity check of every bench, each bound: one step looser is refused (named with its line), one step
    stricter is taken; a check removed is refused."""
    spec = load_spec(spec_path(block))
    checked = [(b, c, ln) for b in spec.benches.values() for c, ln in zip(b.checks, b.check_lines)]
    assert checked, f"{block}: no bench check to hold"
    lines = spec_path(block).read_text().splitlines()
    for b, c, ln in checked:
        for side in ("min", "max"):
            if side not in c:
                continue
            v = c[side]
            old = f"{side}: {re.search(rf'{side}: ([^,}}]+)', lines[ln - 1]).group(1)}"
            assert old in lines[ln - 1]
            looser, stricter = (v - abs(v) * 0.01, v + abs(v) * 0.01) if side == "min" else \
                (v + abs(v) * 0.01, v - abs(v) * 0.01)
            tag = f"{b.name}_{c['key']}_{side}"
            p = _block_edit(tmp_path / f"{tag}_past", block, lines[ln - 1],
                            lines[ln - 1].replace(old, f"{side}: {looser!r}"))
            _refused(p, rf"{re.escape(str(p))}:{ln}: bench '{b.name}' check {c['key']} {side} is {looser!r}, "
                        rf"frozen at {v!r}")
            p = _block_edit(tmp_path / f"{tag}_in", block, lines[ln - 1],
                            lines[ln - 1].replace(old, f"{side}: {stricter!r}"))
            assert load_block_spec(p)
        p = _block_edit(tmp_path / f"{b.name}_{c['key']}_gone", block, lines[ln - 1] + "\n", "")
        _refused(p, rf"bench '{b.name}' check {c['key']} (min|max) .* is gone")


def test_freeze_holds_the_monte_carlo(tmp_path):
    """The Monte Carlo's fixed seeds and the points it is judged at: a seed moved, a point left out or another
    bench is refused; a point added is taken."""
    mc = "  condition: {amplitude_V: [1.5, 3.0], temps_C: [27]}"
    _refused(_broken(tmp_path / "a", mc, "  condition: {amplitude_V: [1.5], temps_C: [27]}"),
             r"monte_carlo condition amplitude_V \[1.5\] leaves out \[3.0\]")
    _refused(_broken(tmp_path / "b", "  seed0: 1000", "  seed0: 1001"), r"monte_carlo seed0 is 1001, frozen at 1000")
    p = _broken(tmp_path / "c", "monte_carlo:\n  bench: rectifier_pce", "monte_carlo:\n  bench: rectifier_device_iv")
    p.write_text(p.read_text().replace("  rectifier_device_iv:\n", "  rectifier_device_iv:\n    params: [amplitude_V]\n"))
    _refused(p, r"monte_carlo bench is 'rectifier_device_iv', frozen at 'rectifier_pce'")
    assert load_block_spec(_broken(tmp_path / "d", mc, "  condition: {amplitude_V: [1.0, 1.5, 3.0], temps_C: [27]}"))
    p = _broken(tmp_path / "e", "  - id: setup\n", "  - id: monte_carlo\n")
    with pytest.raises(SpecError, match="the id 'monte_carlo' is the freeze's record"):
        load_spec(p)


# ---------------------------------------------------------------- the freeze against the requirement's text
def _requirement():
    """The numbers the requirement fixes, read from its text (Front-end requirements: mission, Rectifier and
    Stimulator tables)."""
    from shared_cases import CASES
    path = CASES.parent / "specification" / "front-end-requirements.md"  # beside the cases
    if not path.is_file():
        pytest.fail(f"the requirement is not at {path}")
    t = " ".join(path.read_text().split())
    num = r"(-?[\d.]+)"
    f, cc, rl = re.search(rf"differential {num} MHz drive, {num} pF coupling and load caps, {num} kΩ load", t).groups()
    a_lo, a_hi = re.search(rf"Input amplitude: {num} to {num} V", t).groups()
    t_lo, t_hi = re.search(rf"from {num} to {num} °C", t).groups()
    bits, lsb = re.search(rf"Current DAC: {num} bits, {num} µA LSB", t).groups()
    s_lo, s_hi = re.search(rf"supply {num} to {num} V", t).groups()
    pce_at = re.search(rf"PCE: at least [\d.]+ % typical at {num} V", t).group(1)
    vout_at = re.search(rf"Vout: at least [\d.]+ V at {num} V input", t).group(1)
    ripple = re.search(rf"Ripple: at most {num} mV", t).group(1)
    return dict(f=float(f) * 1e6, c=float(cc) * 1e-12, rl=float(rl) * 1e3, amp=(float(a_lo), float(a_hi)),
                temps=(float(t_lo), float(t_hi)), codes=2 ** int(bits) - 1, lsb=float(lsb) * 1e-6,
                supply=(float(s_lo), float(s_hi)), pce_at=float(pce_at), vout_at=float(vout_at),
                ripple=float(ripple))


def test_frozen_setup_and_conditions_are_the_requirements():
    """The freeze holds what the requirement fixes: the rectifier's setup; every row over 'every corner and
    temperature' holds every corner at the requirement's temperatures and 27 °C; a rectifier row that names no
    amplitude holds the whole input range (its ends and steps of at most 0.5 V); the stimulator's rows hold
    every code at both supply ends."""
    import yaml
    req = _requirement()
    frozen = yaml.safe_load((ROOT / "spec" / "frozen.yaml").read_text())
    for block in ("rectifier", "hybrid"):
        v = frozen[block]["setup"]["values"]
        assert (v["frequency_Hz"], v["coupling_cap_F"], v["load_cap_F"], v["load_ohm"]) == pytest.approx(
            (req["f"], req["c"], req["c"], req["rl"])), block
    temps = {req["temps"][0], 27.0, req["temps"][1]}
    rect = load_spec(RECT)
    for row in rect.spice_rows():
        cond = frozen["rectifier"][row.id]["condition"]
        if "typical" in row.brief_line:
            assert cond["corners"] == "typical" and cond["temps_C"] == [27.0], row.id
        else:
            assert cond["corners"] == "all" and set(cond["temps_C"]) >= temps, row.id
        amps = sorted(cond["amplitude_V"])
        if re.search(r"at [\d.]+ V", row.brief_line):     # the row names its amplitude ("at 1.5 V")
            assert amps == [req["pce_at"] if row.measure == "pce" else req["vout_at"]], row.id
        else:
            assert amps[0] == req["amp"][0] and amps[-1] == req["amp"][1], row.id
            assert max(b - a for a, b in zip(amps, amps[1:])) <= 0.5, row.id
    stim = frozen["stimulator"]
    assert stim["dac"]["values"]["lsb_A"] == pytest.approx(req["lsb"])
    assert stim["dac"]["values"]["supply_V"] == list(req["supply"])
    for rid in ("accuracy", "charge_imbalance", "quiescent"):
        cond = stim[rid]["condition"]
        assert cond["corners"] == "all" and set(cond["temps_C"]) >= temps, rid
        assert sorted(cond["supply_V"]) == list(req["supply"]), rid
        if rid != "quiescent":
            assert cond["codes"] == list(range(1, req["codes"] + 1)), rid


def test_decks_use_the_frozen_setup():
    """The deck a run renders drives the requirement's frequency, with A/2 on each side in antiphase, into the
    requirement's load."""
    from aver_rect import engine
    from aver_rect.blocks import rectifier
    from aver_rect.corners import TYPICAL
    req = _requirement()
    block = engine.load_block("rectifier")
    p = engine.make_point(block, rectifier.BENCH, dict(amplitude_V=2.0, temp=27.0))
    text = engine.render(block, rectifier.BENCH, TYPICAL, [p], block.cell)
    num = r"([-+\d.eE]+)"
    vp = re.search(rf"^alter VP sin = \[ 0 {num} {num} \]", text, re.M).groups()
    vn = re.search(rf"^alter VN sin = \[ 0 {num} {num} \]", text, re.M).groups()
    rl = re.search(rf"^alter RL {num}", text, re.M).group(1)
    assert [float(x) for x in vp + vn] == pytest.approx([1.0, req["f"], -1.0, req["f"]])
    assert float(rl) == pytest.approx(req["rl"])


# ---------------------------------------------------------------- the short form holds where each block is worst
def _short_form(spec):
    """{(corner name, temperature)} of a block's short form: typical at 27 °C and its extremes."""
    from aver_rect.corners import TYPICAL
    return {(TYPICAL.name, 27.0)} | {(c.name, float(t)) for c, ts in spec.extremes.items() for t in ts}


def _datasheet_worst(block):
    """{row id: (corner, temperature)} of the 'worst at' column of a committed datasheet's rows table."""
    text = (ROOT / "docs" / f"datasheet_{block}.md").read_text()
    table = text.split("| row | figure | condition | worst at |", 1)[1].split("\n\n", 1)[0]
    out = {}
    for line in table.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        m = re.search(r"(\w+/\w+/\w+) (-?\d+) °C$", cells[3]) if len(cells) > 3 else None
        if m:
            out[cells[0]] = (m.group(1), float(m.group(2)))
    return out


@pytest.mark.parametrize("block", ["rectifier", "stimulator", "cascade", "hybrid"])
def test_short_form_holds_where_the_block_is_worst(block):
    """CI's short form simulates, for every block: the corner and temperature where each row of its last full run
    (the committed datasheet) is worst, every listed miss of spec/unmet.yaml at its own point, and a corner off
    typical in every library the block sweeps (a library only the full run moves hides a failure there)."""
    from aver_rect.corners import TYPICAL_SECTION
    from aver_rect.spec import spec_path, unmet_rows
    spec = load_spec(spec_path(block))
    short = _short_form(spec)
    missing = []
    if (ROOT / "docs" / f"datasheet_{block}.md").is_file():
        worst = _datasheet_worst(block)
        assert worst, f"no 'worst at' corners read from docs/datasheet_{block}.md"
        missing += [f"{rid} worst at {c} {t:g} °C" for rid, (c, t) in worst.items() if (c, t) not in short]
    missing += [f"listed miss {m.row} at {m.corner} {m.temp:g} °C" for m in unmet_rows(block).values()
                if (m.corner, m.temp) not in short]
    for lib in spec.libraries:
        if all(getattr(c, lib) == TYPICAL_SECTION[lib] for c in spec.extremes):
            missing.append(f"no corner moves the {lib} library off {TYPICAL_SECTION[lib]}")
    assert not missing, f"spec/{block}.yaml corners.extremes leaves out: " + "; ".join(missing)


# ---------------------------------------------------------------- the unmet list
def test_unmet_list_loads_and_each_miss_fails_its_row():
    from aver_rect.spec import load_spec as ls, load_unmet, spec_path
    u = load_unmet()
    assert u["figures"], "the unmet list holds the rows the blocks fail"
    for m in u["figures"]:
        row = ls(spec_path(m.block)).row(m.row)
        assert not row.passes(m.best) and m.where and m.corner.count("/") == 2, m


@pytest.mark.parametrize("best,ok", [(39.99, True), (40.0, False), (40.01, False)])
def test_unmet_list_refuses_a_met_figure(tmp_path, best, ok):
    """A listed figure just past its limit stays; one at or inside its limit is a stale entry, refused with
    file:line."""
    from aver_rect.spec import load_unmet
    p = tmp_path / "unmet.yaml"
    p.write_text("figures:\n  - block: rectifier\n    row: pce_corners\n    best: %s\n    corner: ff/wcs\n"
                 "    temp: -40\n    where: '@amplitude 3 V'\n    measured: a run\n" % best)
    if ok:
        assert load_unmet(p)["figures"][0].corner == "ff/wcs/typ"
    else:
        with pytest.raises(SpecError, match=rf"{re.escape(str(p))}:2: row 'pce_corners' best figure .* meets"):
            load_unmet(p)


UNMET_ENTRY = ("figures:\n  - block: rectifier\n    row: pce_corners\n    best: 29.0\n    corner: ff/wcs\n"
               "    temp: -40\n    where: '@amplitude 3 V'\n    measured: a run\n")


@pytest.mark.parametrize("old,new,message", [
    ("row: pce_corners", "row: pce_nosuch", r"has no row 'pce_nosuch'"),
    ("block: rectifier", "block: nokit", r"block 'nokit' is not one of"),
    ("corner: ff/wcs", "corner: ff/wcx", r"corner: unknown CAP corner 'wcx'"),
    ("    measured: a run\n", "", r"missing 'measured'"),
])
def test_unmet_list_bad_entry_names_file_and_line(tmp_path, old, new, message):
    from aver_rect.spec import load_unmet
    p = tmp_path / "unmet.yaml"
    p.write_text(UNMET_ENTRY.replace(old, new))
    with pytest.raises(SpecError, match=rf"{re.escape(str(p))}:2: .*{message}"):
        load_unmet(p)


def test_listed_case_answers_are_the_cases_own(tmp_path):
    """Every case answer the unmet list holds is the case's current value: an entry written against a value the
    case has since corrected, or against a point or figure the case does not have, is named."""
    from shared_cases import case_yaml, stale_case_entries
    assert stale_case_entries() == []
    pts = case_yaml("c-R3-stim-figures", "points.yaml")
    now = pts[3]["imbalance"]

    def entry(point, figure, expected):
        p = tmp_path / f"u{point}{figure}{expected}.yaml"
        p.write_text(f"cases:\n  - case: c-R3-stim-figures\n    point: {point}\n    figure: {figure}\n"
                     f"    expected: {expected}\n    tolerance: 0.001\n    measured: {now + 1}\n    state: why\n")
        return stale_case_entries(p)
    assert entry(3, "imbalance", now) == []
    assert entry(3, "imbalance", round(now - 0.117, 3)) == [
        f"c-R3-stim-figures point 3 imbalance: listed against {round(now - 0.117, 3)}, the case now gives {now}"]
    assert entry(len(pts), "imbalance", now) == [f"c-R3-stim-figures point {len(pts)} imbalance: no such answer in "
                                                 f"the case"]
    assert entry(3, "ripple", now) == ["c-R3-stim-figures point 3 ripple: no such answer in the case"]


@pytest.mark.parametrize("measured,ok", [(0.338, True), (0.3275, True), (0.327, False), (0.227, False)])
def test_unmet_case_answer_just_met_is_refused(tmp_path, measured, ok):
    """A listed case answer off by more than its tolerance stays; one within it is met and refused."""
    from aver_rect.spec import load_unmet
    p = tmp_path / "unmet.yaml"
    p.write_text("cases:\n  - case: c-R3-stim-figures\n    point: 3\n    figure: imbalance\n    expected: 0.227\n"
                 f"    tolerance: 0.1\n    measured: {measured}\n    state: why\n")
    if ok:
        assert load_unmet(p)["cases"][0]["measured"] == measured
    else:
        with pytest.raises(SpecError, match=rf"{re.escape(str(p))}:2: case c-R3-stim-figures point 3 imbalance"):
            load_unmet(p)
