"""The hybrid rectifier: its short form over the typical corner and the spec's extreme corners (every row; the
rows that fail are exactly its listed misses), a 30-run Monte Carlo, its datasheet from those runs (with the
PMOS-only variant beside it), the planted faults, each caught by a spec row, the case with known answers at
the corner where the block fails (c-S1), and the case that holds the auxiliary power, the PCE and its gain over
the plain cell against a bench apart from the kit's (c-H1), with the faults that comparison must catch."""
import re
from pathlib import Path

import pytest

from aver_rect import ROOT, datasheet, engine
from aver_rect import faults as F
from aver_rect.cells import NetlistError, flat_devices, read_subckts
from aver_rect.check import against_unmet, report
from aver_rect.corners import TYPICAL, parse_corner
from aver_rect.spec import SpecError, load_spec
from compare import misses, plant
from shared_cases import case_dir, case_yaml
from signoff_shared import finished_if_started

BLOCK = "hybrid"
CORE_NETS = {"RFP": "RFP", "RFN": "RFN", "VOUT": "VOUT", "VSS": "0", "VA": "VA"}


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


def test_cell_is_its_core_with_va_on_vout():
    """The bench simulates hybrid_core with an ammeter between VOUT and VA; the block's cell must be exactly that
    core with VA tied to VOUT (nothing else), and the core must have no supply pin but VA."""
    subs = read_subckts(ROOT / "cells" / "hybrid.spice")
    pins, insts = subs["hybrid"]
    assert pins == ["RFP", "RFN", "VOUT", "VSS"]
    assert [(i, n, s) for i, n, s, _ in insts] == [("XC", ["RFP", "RFN", "VOUT", "VSS", "VOUT"], "hybrid_core")]
    assert subs["hybrid_core"][0] == ["RFP", "RFN", "VOUT", "VSS", "VA"]
    # every auxiliary sub-cell is supplied from VA, never from VOUT directly
    for inst, nodes, sub, where in subs["hybrid_core"][1]:
        if sub.startswith("hybrid_"):
            assert "VOUT" not in nodes and "VA" in nodes, where


def test_short_form_fails_only_the_listed_rows(short):
    """Every row is judged with points; the rows that fail are exactly the block's listed misses
    (spec/unmet.yaml: pce_active at the RES corner that lifts the mode trip), each named in the output."""
    counted = [v for v in short.verdicts if v.counts]
    assert {v.row.id for v in counted} == {r.id for r in short.block.spec.spice_rows()}
    assert all(v.n_points > 0 for v in counted)
    hidden, stale = against_unmet(BLOCK, short.verdicts)
    assert not hidden and not stale, (f"failing, not listed: {hidden}; listed, passing: {stale}\n"
                                      + report(short.verdicts))


def _listed_passive(r, miss):
    """A point where the listed pce_active miss says the mode control stays passive: its corner and temperature
    at the row's lowest amplitude (the trip sits above the passive Vout there)."""
    return miss is not None and (r.corner, r.point.temp) == (miss.corner, miss.temp) and r.point.amplitude_V == 2.0


def test_modes_and_aux_current_per_point(short):
    """Passive at 1.0 and 1.5 V, active from 2.0 V at every short-form point but the listed miss's (passive at
    2.0 V, the cause of the miss); the auxiliary current is reported at every point, near zero in passive mode
    (bias off) and a real load in active mode."""
    from aver_rect.spec import unmet_rows
    miss = unmet_rows(BLOCK).get("pce_active")
    res = [r for r in short.results if r.bench == "hybrid_pce"]
    assert res and all(r.ok for r in res)
    assert any(_listed_passive(r, miss) for r in res)
    for r in res:
        a, m, aux = r.point.amplitude_V, r.values["mode"], r.values["iaux_uA"]
        if a <= 1.5:
            assert m < 0.05 and aux < 2.0, (r.corner, a, m, aux)
        elif _listed_passive(r, miss):
            assert m < 0.5, (r.corner, a, m, aux)
        else:
            assert m > 0.95 and 2.0 < aux < 40.0, (r.corner, a, m, aux)
    # the plain cell runs alongside at the same point: the hybrid wins where the active drive runs
    assert all(r.values["dpce"] > 5 for r in res if r.point.amplitude_V >= 2.5)


def test_every_device_is_in_the_stress(short):
    """The stress row covers every transistor of the core (flattened from the netlist), the pump's included."""
    devs = flat_devices(ROOT / "cells" / "hybrid_core.spice", "hybrid_core", CORE_NETS)
    n_mos = sum(k == "mos" for _, k, _ in devs)
    r = next(r for r in short.results if r.ok and r.bench == "hybrid_pce")
    st = {k for k in r.values if k.startswith("st_")}
    assert n_mos > 80 and len(st) <= n_mos and {"st_xmn1", "st_xmp2", "st_xpu_xn1p", "st_xdp1_xops"} <= st
    assert r.values["stress"] == pytest.approx(max(r.values[k] for k in st), rel=1e-6)


def test_monte_carlo_30(mc):
    y, results, _ = mc
    assert y["runs"] == 30 and y["passed"] == 30, y["failures"]
    assert y["ci95"][0] > 0.85
    # mismatch is drawn: the figures differ run to run
    assert len({round(r.values["pce"], 5) for r in results if r.ok}) > 20


def test_datasheet_from_the_short_form(short, mc, tmp_path, monkeypatch):
    # the rectifier's sign-off, if a test started it, re-simulates through engine.run in its own thread: it ends
    # before engine.run is replaced here
    finished_if_started()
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
    # the brief's PMOS-only variant is simulated, not copied: its NMOS pair still conducts in reverse, so it
    # falls behind the chosen cell where the active drive runs
    var = {v["row"].id: v for v in ctx["variant"]}
    assert var["pce_active"]["variant"].n_points == 3
    assert var["pce_active"]["variant"].value < var["pce_active"]["chosen"].value - 5
    # hand analysis beside the bench at every amplitude
    assert [h["amp"] for h in ctx["hand"]["rows"]] == [1.0, 1.5, 2.0, 2.5, 3.0]
    assert all(h["bench"] is not None for h in ctx["hand"]["rows"])
    assert {p.name for p in (tmp_path / "img").glob("*.png")} >= {"hybrid_vs_plain.png", "hybrid_vs_amplitude.png"}


def _fault_run(block, tmp_path, name, file, pattern, repl, amps, lines=1):
    cell, n = F.gen_cell_edit(BLOCK, name, file, pattern, repl, out=tmp_path)
    assert n == lines
    spec = block.spec
    pts = [engine.make_point(block, "hybrid_pce", dict(amplitude_V=a, temp=27.0)) for a in amps]
    res = engine.run_deck_points(block, "hybrid_pce", TYPICAL, pts, tmp_path, cell, f"fault_{name}")
    return {v.row.id: v for v in engine.evaluate(spec, res)}, res


def test_fault_bias_missized_fails_aux_current(block, tmp_path):
    """The comparators' bias resistor at a tenth of its length: the bias current and the comparators' loads
    grow tenfold and the auxiliary-current row fails at 3.0 V."""
    v, res = _fault_run(block, tmp_path, "rb_tenth", "hybrid_bias.spice", r"^(XRB\s.*\bl=)(\d+)e-6",
                        lambda m: f"{m.group(1)}{float(m.group(2)) / 10:g}e-6", [3.0])
    assert res[0].ok, res[0].error
    assert not v["aux_current"].passed and v["aux_current"].value > 12, v["aux_current"].value


def test_fault_mode_stuck_active_fails_startup(block, tmp_path):
    """The mode control's output inverter with its input on VSS: ENA = VOUT from the first volt, the comparators
    drive the switches at 1.0 V input, where active drive cannot start the cell: the start-up row fails."""
    v, res = _fault_run(block, tmp_path, "mode_stuck", "hybrid_mode.spice", r"^(XIA[NP] ENA) D ", r"\1 VSS ",
                        [1.0], lines=2)
    assert not v["startup"].passed, (v["startup"].value, [r.error for r in res])
    # it never settles to a rectified output (measured: Vout 0.16 V drifting 53 % between windows, 0.43 V
    # drifting 19 % after the re-run with a 3x longer settle), or it settles too late
    assert ("not settled" in res[0].error or "dead" in res[0].error) if res[0].error else res[0].values["t_startup"] > 20


def test_core_without_its_supply_pin_is_named(tmp_path):
    """A cell whose core lacks the VA pin the bench's ammeter needs is refused with the file and the pins."""
    f = tmp_path / "bad.spice"
    f.write_text(".subckt bad_core RFP RFN VOUT VSS\nXM1 RFP RFN VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    with pytest.raises(NetlistError, match=re.escape("bad_core pins ['rfp', 'rfn', 'vout', 'vss'], the bench connects")):
        flat_devices(f, "bad_core", CORE_NETS)


def test_case_s1_the_short_form_holds_the_failing_corner(short):
    """Case c-S1: PCE at A = 2.0 V, tt/wcs/bcs 125 °C (the row pce_active fails there) and at the typical 27 °C
    control point, each within the case's tolerance of its independent figure; both points are in CI's short
    form, and the failing one shows as a failing row, listed."""
    text = " ".join((case_dir("c-S1-hybrid-short") / "README.md").read_text().split())
    fail_at = re.search(r"A = ([\d.]+) V, corner (\w+/\w+/\w+) \(.*?\), (-?\d+) degC", text)
    want, tol = re.search(r"Expected: PCE ([\d.]+) % ± ([\d.]+) point", text).groups()
    ctl = re.search(r"Control point: (\w+/\w+/\w+) (-?\d+) degC, A = ([\d.]+) V: ([\d.]+) % ± ([\d.]+) point", text)
    assert fail_at and ctl, "case c-S1: points not found in its README"
    points = [(fail_at.group(2), float(fail_at.group(3)), float(fail_at.group(1)), float(want), float(tol), False),
              (ctl.group(1), float(ctl.group(2)), float(ctl.group(3)), float(ctl.group(4)), float(ctl.group(5)), True)]
    row = short.block.spec.row("pce_active")
    for corner, temp, amp, pce, tol, passes in points:
        r = next((r for r in short.results if r.bench == "hybrid_pce" and r.corner == corner
                  and r.point.temp == temp and r.point.amplitude_V == amp), None)
        assert r is not None, f"the short form does not simulate {corner} {temp:g} °C at {amp:g} V"
        assert r.ok and abs(r.values["pce"] - pce) <= tol, (corner, temp, r.values.get("pce"), pce)
        assert row.passes(r.values["pce"]) == passes, (corner, r.values["pce"])
    v = next(v for v in short.verdicts if v.row.id == "pce_active")
    assert not v.passed and fail_at.group(2) in v.where and "FAIL" in report([v])


# ---------------------------------------------------------------- c-H1: aux, PCE and dpce against a separate bench
H1 = "c-H1-hybrid-aux"
H1_POINTS, H1_ANSWERS = 6, 22      # the case's points, one test each, and its answers (a changed case fails here)
H1_FIGS = ("pce", "aux", "vout", "pce_plain", "dpce")     # the case's figures are named as the bench echoes them


def h1_tolerances():
    """{figure: tol} as the case's README gives them: '± x point' absolute, '± x %' relative (the auxiliary
    power's '± 3 % of its value' too). The plain cell's PCE is a PCE: the README gives it no tolerance of its
    own, so it is held to the PCE's."""
    text = (case_dir(H1) / "README.md").read_text()
    tol = {fig: ("abs" if u == "point" else "rel", float(v))
           for fig, v, u in re.findall(r"^- `(\w+)`[^\n]*\(±([\d.]+) (point|%)", text, re.M)}
    assert set(tol) == {"pce", "aux", "vout", "dpce"}, f"case {H1}: tolerances not found in its README: {tol}"
    return dict(tol, pce_plain=tol["pce"])


def h1_misses(c, results):
    """[message] of every answer of case point c that the kit's hybrid_pce result there does not hold; a point the
    results do not hold, or a failed one, fails the test, named."""
    at = f"{c['corner']} {c['temp']} C A={c['amplitude']} V"
    corner = parse_corner(c["corner"]).name
    r = next((r for r in results if r.bench == "hybrid_pce" and r.corner == corner
              and r.point.temp == float(c["temp"]) and r.point.amplitude_V == float(c["amplitude"])), None)
    assert r is not None, f"case {H1}: the short form does not simulate {at}"
    assert r.ok, f"case {H1} {at}: {r.error} ({r.log})"
    tol = h1_tolerances()
    return misses((f"{at} {fig}", r.values.get(fig), c[fig], tol[fig]) for fig in H1_FIGS if fig in c)


def test_case_h1_tolerances_and_a_point_not_simulated():
    """The tolerances read from the case are of the right kind for each figure, and a case point that the results
    do not hold fails, named (no simulation)."""
    tol = h1_tolerances()
    assert {f: k for f, (k, _) in tol.items()} == {"pce": "abs", "pce_plain": "abs", "dpce": "abs", "aux": "rel",
                                                   "vout": "rel"}
    c = case_yaml(H1, "points.yaml")[-1]
    with pytest.raises(AssertionError, match=re.escape(f"does not simulate {c['corner']} {c['temp']} C")):
        h1_misses(c, [])


@pytest.mark.parametrize("k", range(H1_POINTS))
def test_case_h1_the_short_form_holds_pce_aux_vout_and_dpce(short, k):
    """Case c-H1 at each of its points, all in the short form: the hybrid's PCE, auxiliary power and Vout, and the
    plain cell's PCE and dpce where the case gives them, each within the case's tolerance."""
    pts = case_yaml(H1, "points.yaml")
    assert len(pts) == H1_POINTS and sum(fig in c for c in pts for fig in H1_FIGS) == H1_ANSWERS
    bad = h1_misses(pts[k], short.results)
    assert not bad, "\n".join(bad)


H1_PLANTS = {
    # a factor of 2 in the auxiliary power, and dpce with the wrong sign: figures apart, one run
    "aux_half_dpce_sign": ([("hybrid_pce.sp.j2", "let m_aux = 100*m_eaux/m_ein", "let m_aux = 50*m_eaux/m_ein"),
                            ("hybrid_pce.sp.j2", "let m_dpce = m_pce - m_pce_plain",
                             "let m_dpce = m_pce_plain - m_pce")],
                           dict(corner="tt/typ/typ", temp=27, amplitude=1.5), ("aux", "dpce")),
    # the plain cell's input power taken from one source only
    "plain_one_source": ([("hybrid_pce.sp.j2", "let pinr = -v(RP)*i(VRP) - v(RN)*i(VRN)",
                           "let pinr = -v(RP)*i(VRP)")],
                         dict(corner="tt/typ/typ", temp=27, amplitude=1.5), ("pce_plain",)),
    # the point simulated at 27 C instead of its own 125 C
    "temp_27": ([("_rectifier_point.j2", "option temp={{ p.temp }}", "option temp=27")],
                dict(corner="ss/bcs/typ", temp=125, amplitude=1.0), ("vout",)),
}


@pytest.mark.parametrize("fault", sorted(H1_PLANTS))
def test_case_h1_check_fails_on_a_planted_fault(block, fault, monkeypatch, tmp_path):
    """Each fault planted in a copy of the bench templates, the case point simulated alone (one ngspice): the
    c-H1 comparison names the planted figure."""
    edits, match, figs = H1_PLANTS[fault]
    for file, old, new in edits:
        plant(monkeypatch, tmp_path, file, old, new)
    c = next(c for c in case_yaml(H1, "points.yaml") if all(c[k] == v for k, v in match.items()))
    p = engine.make_point(block, "hybrid_pce", dict(amplitude_V=float(c["amplitude"]), temp=float(c["temp"])))
    res = engine.run_deck_points(block, "hybrid_pce", parse_corner(c["corner"]), [p], tmp_path, Path(block.cell),
                                 f"h1_{fault}")
    bad = h1_misses(c, res)
    for fig in figs:
        assert any(f" {fig}: " in m for m in bad), f"{fault}: the {fig} check did not fail: {bad}"


@pytest.mark.parametrize("old,new,message", [
    ("  condition: {amplitude_V: [3.0], temps_C: [27]}", "  condition: {amplitude_V: [3.0], temp_C: [27]}",
     "condition key 'temp_C' is not a parameter of bench 'hybrid_pce'"),
    ("  extremes: {ss/bcs: [125], ff/wcs: [-40],", "  extremes: {ss/bcs: [125], ff/wcx: [-40],",
     "unknown CAP corner 'wcx'"),
    ("    measure: aux\n", "    measure: aux_pct\n", "measure 'aux_pct' is not echoed by bench 'hybrid_pce'"),
])
def test_bad_spec(tmp_path, old, new, message):
    src = (ROOT / "spec" / "hybrid.yaml").read_text()
    assert old in src
    f = tmp_path / "hybrid.yaml"
    f.write_text(src.replace(old, new))
    with pytest.raises(SpecError, match=re.escape(message)):
        load_spec(f)
