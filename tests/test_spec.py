"""Spec loader on good and deliberately broken tables, and the milestone freeze."""
import re

import pytest

from aver_rect import ROOT
from aver_rect.spec import SpecError, check_frozen, load_block_spec, load_spec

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
