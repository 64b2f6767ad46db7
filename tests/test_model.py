"""The Verilog-A rectifier model: compiles with OpenVAF, and over the short grid stays within Vout 3 % and
PCE 3 points of the transistor-level cell (both run through the kit's bench now); a planted fault fails."""
import json

import numpy as np
import pytest

from aver_rect import model as M


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    d = tmp_path_factory.mktemp("model_short")
    osdi = M.compile_model(d)
    points = M.grid_points(short=True)
    ref = M.run_reference(points, d / "ref", progress=lambda s: None)
    assert all(r.ok for r in ref), [(r.point.id, r.error) for r in ref if not r.ok]
    return d, osdi, points, ref


def test_compiles(short):
    d, osdi, _, _ = short
    assert osdi.is_file() and osdi.stat().st_size > 0 and osdi.suffix == ".osdi"


def test_compile_error_is_reported(tmp_path):
    bad = tmp_path / "bad.va"
    bad.write_text(M.VA.read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="openvaf failed"):
        M.compile_model(tmp_path, bad)


def test_params_are_fitted_not_typed():
    stored = json.loads(M.PARAMS.read_text())
    assert set(stored["parameters"]) == set(M.START)
    assert stored["fit"] and all(s["evaluations"] > len(s["parameters"]) for s in stored["fit"])
    assert stored["parameters"] != M.START                   # the fit moved every start value
    assert all(stored["parameters"][k] != v for k, v in M.START.items())


def test_model_matches_cell_on_short_grid(short):
    d, osdi, points, ref = short
    mod = M.run_model(points, M.load_params(), osdi, d / "model", per_point=True)
    rows, summ = M.compare(ref, mod)
    print(f"\nmax |dVout| {summ['max_vout_pct']:.2f} %, max |dPCE| {summ['max_pce_pt']:.2f} pt, "
          f"speed-up {summ['speedup']:.1f}x")
    assert len(rows) == len(points) == len(M.SHORT)
    assert all(x["err"] is not None for x in rows), [x["why"] for x in rows if x["err"] is None]
    assert summ["max_vout_pct"] <= M.VOUT_TOL_PCT, summ
    assert summ["max_pce_pt"] <= M.PCE_TOL_PT, summ
    assert not summ["failed"]
    assert summ["speedup"] > 2


@pytest.mark.parametrize("fault", [dict(vthn=+0.15), dict(betap=0.5)])
def test_planted_fault_fails(short, fault):
    """A perturbed parameter (threshold up 150 mV, or PMOS half as strong) must break the bounds."""
    d, osdi, points, ref = short
    p = M.load_params()
    for k, v in fault.items():
        p[k] = p[k] + v if k.startswith("vth") else p[k] * v
    mod = M.run_model(points, p, osdi, d / "fault", tag="f" + "".join(fault))
    rows, summ = M.compare(ref, mod)
    assert summ["failed"], summ


def test_nelder_mead_is_deterministic():
    f = lambda x: float((x[0] - 1) ** 2 + 3 * (x[1] + 2) ** 2)
    a = M.nelder_mead(f, [0, 0], [0.5, 0.5], 200, tol=1e-12, progress=lambda s: None)
    b = M.nelder_mead(f, [0, 0], [0.5, 0.5], 200, tol=1e-12, progress=lambda s: None)
    assert np.allclose(a[0], [1, -2], atol=1e-3) and np.array_equal(a[0], b[0])
