"""Spec loader on good and deliberately broken tables, and the milestone freeze."""
import re

import pytest

from aver_rect import ROOT
from aver_rect.spec import SpecError, load_spec, check_frozen

RECT = ROOT / "spec" / "rectifier.yaml"
STIM = ROOT / "spec" / "stimulator.yaml"


def test_good_specs_load():
    rect = load_spec(RECT)
    stim = load_spec(STIM, check_benches=False)   # its benches arrive with the stimulator issue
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
     r"bench 'rectifier_nosuch' does not exist", "pce_typ"),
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
    with pytest.raises(SpecError, match=rf"{re.escape(str(p))}: not valid YAML"):
        load_spec(p)


def test_specs_match_the_freeze():
    assert check_frozen(load_spec(RECT)) == []
    assert check_frozen(load_spec(STIM, check_benches=False)) == []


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
