"""The committed hand-analysis report is the output of the sympy code, and it agrees with the spec."""
import importlib.util

from aver_rect import ROOT


def _module():
    spec = importlib.util.spec_from_file_location("hand_analysis", ROOT / "analysis" / "hand_analysis.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_report_is_generated_and_current(tmp_path):
    out = tmp_path / "hand_analysis.md"
    _module().main(out)
    assert out.read_text() == (ROOT / "docs" / "hand_analysis.md").read_text(), \
        "docs/hand_analysis.md is stale: run .venv/bin/python analysis/hand_analysis.py"


def test_every_row_has_a_verdict():
    text = (ROOT / "docs" / "hand_analysis.md").read_text()
    for row in ("setup", "input_range", "pce_typ", "pce_corners", "vout", "ripple", "startup", "area",
                "dac", "accuracy", "charge_imbalance", "quiescent"):
        assert f"| {row} |" in text
    assert "| rectifier | ripple | max 100 mV | max 300 mV | **revised** (the one revision):" in text
    assert text.count("**revised**") == 1                      # the added stress row is no second revision
    assert "| rectifier | stress | — | max 3.3 V | added (a row of ours, not a limit of the requirement):" in text


def test_model_tracks_the_physics():
    h = _module()
    fig = h.device_figures("tt", 27)
    sizes = h.rectifier_sizes()
    p15, p30 = h.solve_point(1.5, fig, sizes), h.solve_point(3.0, fig, sizes)
    assert 0.5 < p15["vout"] < 1.5 and p30["vout"] > p15["vout"]       # Vout = A - Vdrop, under A
    assert p30["ripple"] > p30["ripple_ideal"]                          # reverse conduction adds droop
    assert p30["phi_r"] > p15["phi_r"]                                  # longer reverse window at high A
