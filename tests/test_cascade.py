"""The cascade: its short form over the typical corner and the spec's extreme corners (every row,
the system bench, the rail's lowest never above its highest), a 30-run Monte Carlo, its datasheet from those runs,
and planted faults each caught by a row."""
import pytest

from aver_rect import datasheet, engine
from aver_rect import faults as F
from aver_rect.cells import NetlistError, flat_devices
from aver_rect.check import against_unmet, report
from aver_rect.corners import TYPICAL
from aver_rect.spec import SpecError, load_spec

BLOCK = "cascade"


@pytest.fixture(scope="module")
def block():
    return engine.load_block(BLOCK)


@pytest.fixture(scope="module")
def short(block):
    """Typical at 27 C and the spec's extremes at their temperatures: every row's points there."""
    plan = [(TYPICAL, [27.0])] + list(block.spec.extremes.items())
    run = engine.run(block, plan)
    print(report(run.verdicts))
    return run


@pytest.fixture(scope="module")
def mc(block):
    return engine.run_mc(block, 30)


def test_short_form_fails_only_the_listed_rows(short):
    """Every row is judged with points; the rows that fail are exactly the block's listed misses
    (spec/unmet.yaml), each named in the output, never hidden behind a pass."""
    counted = [v for v in short.verdicts if v.counts]
    assert {v.row.id for v in counted} == {r.id for r in short.block.spec.spice_rows()}
    assert all(v.n_points > 0 for v in counted)
    hidden, stale = against_unmet(BLOCK, short.verdicts)
    assert not hidden and not stale, (f"failing, not listed: {hidden}; listed, passing: {stale}\n"
                                      + report(short.verdicts))
    # the system bench ran at every extreme its rows hold (at -40 or 125 C), at both amplitudes
    row = short.block.spec.row("sys_rail_min")
    held = [(c, t) for c, ts in short.block.spec.extremes.items() for t in ts
            if row.holds_corner(c.name) and t in row.values("temps_C")]
    sys_pts = [r for r in short.results if r.bench == "cascade_system"]
    assert len(held) >= 4 and len(sys_pts) == 2 * len(held) and all(r.ok for r in sys_pts)
    # the rows' own meaning: the rail's lowest is never above its highest (a bench measuring one for the other
    # passes both rows' limits)
    crossed = [(r.corner, r.point.id, r.values["rail_min"], r.values["rail_max"]) for r in sys_pts
               if r.values["rail_min"] > r.values["rail_max"]]
    assert not crossed, f"rail_min above rail_max at (corner, point, rail_min, rail_max): {crossed}"
    # and it is a real rail: it starts from 0 and settles between the rows' limits within a few ms
    assert all(0.05 < r.values["t_rail_ms"] < 5 for r in sys_pts)


def test_every_device_is_in_the_stress(short):
    """The stress row covers every transistor of both stages and the limiter (flattened from the netlist)."""
    r = next(r for r in short.results if r.ok and r.bench == "cascade_pce")
    st = {k for k in r.values if k.startswith("st_")}
    assert len(st) == 12 and {"st_xs2_xmn1", "st_xlim_xms", "st_xs1_xmp2"} <= st
    assert r.values["stress"] == pytest.approx(max(r.values[k] for k in st), rel=1e-6)
    assert len([k for k in r.values if k.startswith("cv_")]) == 9


def test_monte_carlo_30(mc):
    y, results, _ = mc
    assert y["runs"] == 30 and y["passed"] == 30, y["failures"]
    assert y["ci95"][0] > 0.85
    # mismatch is drawn: the figures differ run to run
    vouts = {round(r.values["vout"], 6) for r in results if r.ok and r.point.amplitude_V == 1.5}
    assert len(vouts) > 20


def test_datasheet_from_the_short_form(short, mc, tmp_path, monkeypatch):
    real_run = engine.run

    def run(blk, plan=None, *a, cell=None, **kw):
        return short if cell is None else real_run(blk, [(c, [27.0]) for c, _ in plan][:1], *a, cell=cell, **kw)
    monkeypatch.setattr(engine, "run", run)
    monkeypatch.setattr(engine, "run_mc", lambda *a, **kw: mc)
    monkeypatch.setattr(datasheet, "IMG", tmp_path / "img")
    out = tmp_path / "ds.md"
    ctx = datasheet.build(BLOCK, n_runs=30, corners=[TYPICAL], signoff=False, out=out, progress=lambda s: None)
    text = out.read_text()
    for row in short.block.spec.figures():
        assert f"| {row.id} |" in text
    assert "Monte Carlo yield" in text and "Wilson" in text
    assert len(ctx["lim_mc"]) == 3 and all(m["n"] == 30 for m in ctx["lim_mc"])
    assert 2.3 < min(r.values["trip"] for r in ctx["lim"]) < max(r.values["trip"] for r in ctx["lim"]) < 3.1
    # the substrate variant is simulated, not copied: its stage-2 NMOS junctions see the rail
    sub = {v["row"].id: v["sub"] for v in ctx["variant"]}
    assert sub["stress"].value > 3.3 and not sub["stress"].passed
    assert {p.name for p in (tmp_path / "img").glob("*.png")} >= {"cascade_system.png", "cascade_limiter_trip.png",
                                                                  "cascade_vs_amplitude.png"}


def test_fault_limiter_divider_missized_fails_vpeak(block, tmp_path):
    """The divider's bottom resistor at half its length: the trip moves to ~4 V, the clamp no longer holds the
    rail below 3.3 V at 3.0 V input (vpeak row), and the shunt's Vds fails the stress row with it."""
    cell, n = F.gen_cell_edit(BLOCK, "r2_half", "ovlim.spice", r"^(XR2\S*\s.*\bl=)([\d.]+)u",
                              lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}u", out=tmp_path)
    assert n >= 1
    run = engine.run(block, [(TYPICAL, [27.0])], cell=cell, benches={"cascade_pce"})
    v = {x.row.id: x for x in run.verdicts}
    assert not v["vpeak"].passed and v["vpeak"].value > 3.3, v["vpeak"].value
    assert not v["stress"].passed
    assert v["vout_15"].passed          # below the trip the cascade is untouched: the rows that fail are the limiter's


def test_system_needs_its_iv_point(block, tmp_path):
    p = engine.make_point(block, "cascade_system", dict(amplitude_V=1.5, temp=27.0))
    r = engine.run_deck_points(block, "cascade_system", TYPICAL, [p], tmp_path, block.cell, "sys", prior={})
    assert not r[0].ok and "needs cascade_iv" in r[0].error


def test_flattener_names_an_unknown_device(tmp_path):
    f = tmp_path / "bad.spice"
    f.write_text(".subckt bad A B\nXM1 A B A B sg13_hv_nmoss w=1u l=1u\n.ends\n")
    with pytest.raises(NetlistError, match=r"bad.spice:2: XM1 calls 'sg13_hv_nmoss'"):
        flat_devices(f, "bad", {"A": "a", "B": "0"})


@pytest.mark.parametrize("old,new,message", [
    ("corners: [tt/typ/typ, ss/bcs/bcs,", "corners: [tt/typ/typ, ss/bcx/bcs,", "unknown CAP corner 'bcx'"),
    ("    after: cascade_iv", "    after: cascade_ivv", "after 'cascade_ivv': must name another bench"),
])
def test_bad_spec(tmp_path, old, new, message):
    from aver_rect import ROOT
    src = (ROOT / "spec" / "cascade.yaml").read_text()
    assert old in src
    f = tmp_path / "cascade.yaml"
    f.write_text(src.replace(old, new))
    with pytest.raises(SpecError, match=message):
        load_spec(f)
