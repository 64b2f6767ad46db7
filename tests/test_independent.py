"""Every figure kind the kit reports, held against a measurement written apart from its benches.

Two sources of the reference values:
  * the shared cases c-R2 (rectifier: PCE, Vout, ripple, start-up) and c-R3 (stimulator: mean phase currents,
    charge imbalance, quiescent current), each simulated by a separate bench outside the kit;
  * tests/independent.py: decks written here (own sources, timing and step, raw waveforms, numpy), for the
    figures the cases do not give: device stress, the hybrid's and the cascade's figures (ripple, Vout, PCE,
    start-up, every device's largest voltage), the stimulator's
    accuracy figure (its six deviations) and quiescent current, one point of the extracted rectifier, and one
    point of the cascade's system bench (its own I-V of the cascade and its own system deck on it: the rail's
    lowest and highest, the time it reaches 2.0 V, the stimulator's accuracy and imbalance on the rail).
The independent deck itself reproduces the cases where it runs one of their points (c-R2 within 0.03 %, c-R3
within 0.007 pt). Each comparison is shown able to fail: the named fault (ripple as max - mean, one source's power for both, the
start-up at 50 %, a minimum for a maximum, the point at 27 C, a phase read in the other phase's window or with
the wrong sign, the schematic's figure for the extracted one, the rail's least and most exchanged, the ideal
current doubled, the imbalance with the anodic charge's sign turned) is planted in a copy of the kit's bench
templates (or taken from the kit's own run at the other netlist / temperature) for one point, and the check fails.

Tolerances (kit against reference: the worst offset measured when they were set, and what the faults move):
  c-R2, the case's: PCE 1.0 pt, Vout 0.5 %, ripple 3 %, start-up 10 %
      measured 0.29 pt, 0.15 %, 1.04 %, 0.10 %; 27 C for 125 C moves Vout 4 %, max - mean halves the ripple
  c-R3, the case's: phase currents 0.3 %, imbalance 0.1 pt, quiescent current 0.5 %
      measured 0.02 %, 0.028 pt (ff/typ/wcs 125 C; code 1: 0.006 pt), 0.005 %
  independent deck (T/200 rectifier, T/100 hybrid, T/60 cascade and extracted R+C at T/200; the kit's benches
  T/60, T/60 (hybrid below 1.75 V), T/100, T/60): PCE 0.5 pt, Vout 0.5 %, ripple 3 %, start-up 5 %
      measured 0.004 pt, 0.005 %, 1.7 % (the hybrid: the kit's T/60 resolves its peaks less), 0.007 %;
      27 C for 125 C moves Vout 4.3 % (hybrid), 2.5 % (cascade), 4.2 % (extracted)
  device stress, each kind and the largest: 0.5 %; measured 0.04 % (rectifier), 0.07 % (hybrid), 0.002 %
      (cascade); 27 C for -40 C moves the rectifier's 1.6 %. Each device of the hybrid and the cascade (and
      each cap's voltage): 2 %; measured 1.34 % (a driver of the hybrid: its largest voltage is an edge the two
      steps resolve differently), 0.14 % for the caps, 0.02 % in the cascade
  quiescent current: 0.1 %; measured 0.0003 %; 27 C for 125 C moves it 0.8 %
  stimulator deviations and code error: 0.1 pt; measured 0.032 pt (bench at 0.1 us), code error at the bench's
      own 0.5 us step 0.028 pt; the spread inside a phase (a least for a most) is 0.39 pt
  cascade system at ss/bcs/bcs 125 C, 1.5 V (the kit's I-V and its 25 ms at 0.5 us; the reference's own I-V at
  T/80, 5 us levels, and its 25 ms at 0.25 us): rail_min and rail_max 5 mV, t_rail_ms 5 %, code_error 0.1 pt,
  imbalance 0.05 pt
      measured 0.12 mV, 0.05 mV, 1.8 % (the kit's 1.0 V level is averaged 7 % below its settled current: its
      3 us hold is short there), 0.002 pt, 0.011 pt; the least and most exchanged move each rail figure 72 mV,
      the ideal doubled code_error 50 pt, the imbalance's sign 200 pt, the system at 27 C code_error 2.2 pt
"""
from pathlib import Path

import pytest

import independent as ind
from compare import held, misses, plant
from shared_cases import case_yaml
from aver_rect import ROOT, engine
from aver_rect.blocks import rectifier as rect_mod
from aver_rect.corners import parse_corner

JOBS = 2                         # at most two ngspice at a time
R2, R3 = "c-R2-rect-figures", "c-R3-stim-figures"
# the case's figure -> the kit's echoed key, and the case's tolerance (README of each case)
R2_FIGS = {"pce": ("pce", ("abs", 1.0)), "vout": ("vout", ("rel", 0.5)), "ripple": ("ripple", ("rel", 3.0)),
           "startup": ("t_startup", ("rel", 10.0))}
R3_PULSE = {"i_cath": ("i_cath_uA", ("rel", 0.3)), "i_anod": ("i_anod_uA", ("rel", 0.3)),
            "imbalance": ("imbalance", ("abs", 0.1))}
R3_QUIET = {"iq_pd": ("iq", ("rel", 0.5))}
RECT_TOL = {"pce": ("abs", 0.5), "vout": ("rel", 0.5), "ripple": ("rel", 3.0), "t_startup": ("rel", 5.0)}
STRESS_TOL = ("rel", 0.5)
STRESS_DEVICE_TOL = ("rel", 2.0)     # one device of a cell with fast internal edges (the hybrid's drivers)
IQ_TOL = ("rel", 0.1)
STIM_DEV_TOL = ("abs", 0.1)


# ---------------------------------------------------------------- comparison (tests/compare.py)
def test_held_passes_just_inside_and_fails_just_outside():
    assert held("x", 1.0049, 1.0, ("rel", 0.5)) == ""
    assert "off by +0.51 %" in held("x", 1.0051, 1.0, ("rel", 0.5))
    assert held("x", 50.99, 50.0, ("abs", 1.0)) == "" and held("x", 48.99, 50.0, ("abs", 1.0))
    assert held("x", None, 1.0, ("abs", 1.0))                    # a missing figure is a miss, never a pass


# ---------------------------------------------------------------- the kit's benches
def kit_run(block, bench, points, run_dir, cell=None, name="kit", step_scale=1.0, prior=None):
    """The kit's `bench` at points [(corner name, params)], one deck per corner, JOBS at a time; the Results in
    the order of `points`. A failed point fails the test with the kit's own reason. prior: {point id: Result}
    of the bench this one runs after (the same corner)."""
    by_corner = {}
    for corner, params in points:
        by_corner.setdefault(parse_corner(corner), []).append(engine.make_point(block, bench, params))
    tasks = [(c.name, engine.run_deck_points, (block, bench, c, list({p.id: p for p in pts}.values()), run_dir,
                                              Path(cell or block.cell), f"{name}_{c.tag}", (None,), step_scale,
                                              prior))
             for c, pts in by_corner.items()]
    got = {(r.corner, r.point.id): r for r in engine.run_parallel(tasks, JOBS, progress=lambda s: None)}
    out = []
    for corner, params in points:
        r = got[(parse_corner(corner).name, engine.make_point(block, bench, params).id)]
        assert r.ok, f"{bench} {corner} {params}: {r.error} ({r.log})"
        out.append(r)
    return out


# ---------------------------------------------------------------- c-R2: the rectifier against the case
RECT = engine.load_block("rectifier")


def r2_point(case_pt):
    return case_pt["corner"], dict(amplitude_V=float(case_pt["amplitude"]), temp=float(case_pt["temp"]))


def r2_misses(case_pts, results):
    return misses((f"{c['corner']} {c['temp']} C A={c['amplitude']} V {fig}", r.values[key], c[fig], tol)
                  for c, r in zip(case_pts, results) for fig, (key, tol) in R2_FIGS.items() if fig in c)


@pytest.fixture(scope="module")
def r2(tmp_path_factory):
    pts = case_yaml(R2, "points.yaml")
    return pts, kit_run(RECT, rect_mod.BENCH, [r2_point(c) for c in pts], tmp_path_factory.mktemp("r2"))


R2_POINTS, R3_POINTS = 10, 4     # the cases' points, one test each (a changed case fails the count)


@pytest.mark.parametrize("k", range(R2_POINTS))
def test_c_r2_rectifier_bench_holds_the_case(r2, k):
    pts, res = r2
    assert len(pts) == R2_POINTS and sum(len(set(R2_FIGS) & set(c)) for c in pts) == 28
    bad = r2_misses(pts[k:k + 1], res[k:k + 1])
    assert not bad, "\n".join(bad)


def _r2_one(case_pts, match):
    return next(c for c in case_pts if all(c.get(k) == v for k, v in match.items()))


R2_PLANTS = {
    # a factor of 2: the input power of one source taken for both
    "pce_one_source": ("_rectifier_point.j2", "let pin = -v(RFP)*i(VP) - v(RFN)*i(VN)", "let pin = -v(RFP)*i(VP)",
                       dict(corner="tt/typ/typ", temp=27, amplitude=1.5), "pce"),
    # the ripple as max - mean (about half the peak-to-peak)
    "ripple_max_mean": ("_rectifier_point.j2", "let m_ripple = 1000*(m_vmax-m_vmin)",
                        "let m_ripple = 1000*(m_vmax-m_vout)", dict(corner="tt/typ/typ", temp=27, amplitude=1.5),
                        "ripple"),
    # the start-up at 50 % of Vout instead of 90 %
    "startup_50": ("_rectifier_point.j2", "let m_v90 = 0.9*m_vout", "let m_v90 = 0.5*m_vout",
                   dict(corner="ss/wcs/typ", temp=27, amplitude=1.0), "startup"),
    # the point simulated at 27 C instead of its own temperature
    "temp_27": ("_rectifier_point.j2", "option temp={{ p.temp }}", "option temp=27",
                dict(corner="ss/bcs/typ", temp=125, amplitude=1.5), "vout"),
}


@pytest.mark.parametrize("fault", sorted(R2_PLANTS))
def test_c_r2_check_fails_on_a_planted_fault(fault, monkeypatch, tmp_path):
    file, old, new, match, fig = R2_PLANTS[fault]
    plant(monkeypatch, tmp_path, file, old, new)
    c = _r2_one(case_yaml(R2, "points.yaml"), match)
    res = kit_run(RECT, rect_mod.BENCH, [r2_point(c)], tmp_path, name=fault)
    bad = r2_misses([c], res)
    assert any(f" {fig}: " in m for m in bad), f"{fault}: the check did not fail: {bad}"


# ---------------------------------------------------------------- c-R3: the stimulator against the case
STIM = engine.load_block("stimulator")


def r3_params(c):
    return dict(supply_V=float(c["vdd"]), code=int(c["code"]), temp=float(c["temp"]))


def r3_misses(case_pts, pulse, quiet):
    pairs = []
    for c, rp, rq in zip(case_pts, pulse, quiet):
        at = f"{c['corner']} {c['temp']} C VDD {c['vdd']} V code {c['code']}"
        for res, figs in ((rp, R3_PULSE), (rq, R3_QUIET)):
            if res is not None:
                pairs += [(f"{at} {fig}", res.values[key], c[fig], tol) for fig, (key, tol) in figs.items()]
    return misses(pairs)


@pytest.fixture(scope="module")
def r3(tmp_path_factory):
    pts = case_yaml(R3, "points.yaml")
    d = tmp_path_factory.mktemp("r3")
    at = [(c["corner"], r3_params(c)) for c in pts]
    return (pts, kit_run(STIM, "stimulator_pulse", at, d, name="pulse"),
            kit_run(STIM, "stimulator_quiescent", at, d, name="quiet"))


@pytest.mark.parametrize("k", range(R3_POINTS))
def test_c_r3_stimulator_benches_hold_the_case(r3, k):
    """The case's electrode, reference, levels and windows are the kit's (spec setup; benches/_stimulator_pulse.j2:
    mean current from 5 us after each phase's start to its end, whole-phase charges, PD and SHORT high until 5 us);
    only the lead differs (the kit's cathodic phase starts at 25 us, the case's at 30 us), which the phase means
    do not see (the reference has settled by then). The kit's accuracy row is the extreme of six deviations that
    the case does not give: test_stimulator_accuracy_against_the_independent_deck holds those."""
    from aver_rect.spec import load_unmet
    pts, pulse, quiet = r3
    assert len(pts) == R3_POINTS
    bad = r3_misses(pts[k:k + 1], pulse[k:k + 1], quiet[k:k + 1])
    # an answer of the case the kit does not meet is listed (spec/unmet.yaml, cases), with the kit's figure: the
    # misses here must be exactly the listed ones, each still at its listed figure
    listed = {c["figure"]: c for c in load_unmet()["cases"] if c["case"] == R3 and c["point"] == k}
    missed = {fig for fig in {**R3_PULSE, **R3_QUIET} if any(f" {fig}: " in m for m in bad)}
    assert missed == set(listed), "\n".join(bad) or f"listed as unmet but met: {sorted(listed)}"
    for fig, c in listed.items():
        key = {**R3_PULSE, **R3_QUIET}[fig][0]
        kit = (pulse if fig in R3_PULSE else quiet)[k].values[key]
        assert abs(kit - c["measured"]) <= c["tolerance"] / 4, (fig, kit, c["measured"])


R3_PLANTS = {
    # the cathodic mean read in the anodic phase's window (swapped edge)
    "cathodic_in_anodic_window": ("_stimulator_pulse.j2",
                                  "meas tran m_cavg avg iel from={{ t.c0 + t.settle }} to={{ t.c1 }}",
                                  "meas tran m_cavg avg iel from={{ t.a0 + t.settle }} to={{ t.a1 }}",
                                  "stimulator_pulse", "i_cath"),
    # the two charges added with the wrong sign: |Qc - Qa| for |Qc + Qa|
    "imbalance_sign": ("_stimulator_pulse.j2", "let m_imb = 100*abs(m_qc + m_qa)/abs(m_qc)",
                       "let m_imb = 100*abs(m_qc - m_qa)/abs(m_qc)", "stimulator_pulse", "imbalance"),
    # the pulse at 27 C instead of its own 125 C
    "pulse_temp_27": ("_stimulator_pulse.j2", "option temp={{ p.temp }}", "option temp=27", "stimulator_pulse",
                      "i_anod"),
    # the quiescent point at 27 C instead of its own 125 C
    "quiescent_temp_27": ("stimulator_quiescent.sp.j2", "option temp={{ p.temp }}", "option temp=27",
                          "stimulator_quiescent", "iq_pd"),
}


@pytest.mark.parametrize("fault", sorted(R3_PLANTS))
def test_c_r3_check_fails_on_a_planted_fault(fault, monkeypatch, tmp_path):
    file, old, new, bench, fig = R3_PLANTS[fault]
    plant(monkeypatch, tmp_path, file, old, new)
    c = next(c for c in case_yaml(R3, "points.yaml") if c["temp"] == 125)      # hot: the quiescent current moves
    res = kit_run(STIM, bench, [(c["corner"], r3_params(c))], tmp_path, name=fault)
    bad = r3_misses([c], res if bench == "stimulator_pulse" else [None], res if bench != "stimulator_pulse" else [None])
    assert any(f" {fig}: " in m for m in bad), f"{fault}: the check did not fail: {bad}"


# ---------------------------------------------------------------- device stress: the independent deck
STRESS_AT = dict(corner="ff/bcs/typ", temp=-40, amplitude=3.0)      # a c-R2 point: the kit's figures come from r2
# the kit's stress keys -> (device of cells/rectifier.spice, what): n_* of XMN1 (X Y VSS), p_* of XMP1 (X Y VOUT)
STRESS_KEYS = {"n_vgs": ("xmn1", 0), "n_vds": ("xmn1", 1), "p_vgs": ("xmp1", 0), "p_vds": ("xmp1", 1),
               "vgd": ("xmn1", 2)}


@pytest.fixture(scope="module")
def stress_ref(tmp_path_factory):
    c = STRESS_AT
    return ind.rectifying_point(RECT.cell, "rectifier", c["amplitude"], c["corner"], c["temp"],
                                tmp_path_factory.mktemp("ind_stress"), "stress", t_stop=7e-6, with_stress=True)


def largest(per, kinds):
    """The largest of the given voltage kinds (indices into the independent's per-device tuples) over every
    transistor (5-tuples)."""
    return max(max(v[k] for k in kinds) for v in per.values() if len(v) == 5)


def stress_misses(kit_values, ref):
    per = ref["stress_by_device"]
    pairs = [(f"stress {k}", kit_values[k], per[dev][i], STRESS_TOL) for k, (dev, i) in STRESS_KEYS.items()]
    # the rectifier's bench takes |Vgs|, |Vds|, |Vgd| (its bulks sit on their sources)
    return misses(pairs + [("stress", kit_values["stress"], largest(per, (0, 1, 2)), STRESS_TOL)])


def test_device_stress_against_the_independent_deck(r2, stress_ref):
    pts, res = r2
    kit = res[pts.index(_r2_one(pts, STRESS_AT))].values
    assert largest(stress_ref["stress_by_device"], (0, 1, 2)) > 2.5    # about the amplitude at 3.0 V
    bad = stress_misses(kit, stress_ref)
    assert not bad, "\n".join(bad)


STRESS_PLANTS = {
    "min_for_max": [(f"meas tran m_{k} max s_{k}", f"meas tran m_{k} min s_{k}") for k in STRESS_KEYS],
    "temp_27": [("option temp={{ p.temp }}", "option temp=27")],
}


@pytest.mark.parametrize("fault", sorted(STRESS_PLANTS))
def test_device_stress_check_fails_on_a_planted_fault(fault, stress_ref, monkeypatch, tmp_path):
    for old, new in STRESS_PLANTS[fault]:
        plant(monkeypatch, tmp_path, "_rectifier_point.j2", old, new)
    kit = kit_run(RECT, rect_mod.BENCH, [r2_point(STRESS_AT)], tmp_path, name=fault)[0].values
    bad = stress_misses(kit, stress_ref)
    assert any(m.startswith("stress: ") for m in bad), f"{fault}: the check did not fail: {bad}"


# ---------------------------------------------------------------- hybrid and cascade through the same deck
# the cells' own ports are the rectifier's (RFP RFN VOUT VSS); each block's libraries and options as its bench
# needs them: the hybrid's rhigh resistors (cornerRES) and gear (its comparator edges), the cascade's isolbox
CELLS = {
    # hot and slow: the lowest Vout, 4 % (hybrid) and 2.5 % (cascade) above the 27 C figure. core: the hybrid's
    # bench drives its core (hybrid_core, VA on an ammeter), the deck the cell itself, whose one instance XC is
    # that core with VA on VOUT (tests/test_hybrid.py holds the cell to exactly that)
    # rail: the figures of the rail beyond the cell figures (the cascade's peak rail and MIM voltage)
    "hybrid": dict(corner="ss/bcs/typ", temp=125.0, amplitude=1.5, load=20e3, t_stop=6e-6, steps=100,
                   extra_libs=(), options=(".options method=gear",), core="xc.", rail=()),
    "cascade": dict(corner="ss/bcs/bcs", temp=125.0, amplitude=2.0, load=40e3, t_stop=18e-6, steps=60,
                    extra_libs=(".lib cornerDIO.lib dio_tt",), options=(), core="", rail=("vpeak", "cap_v")),
}
CELL_FIGS = ("ripple", "vout", "pce", "t_startup")           # every cell's, each against the deck's own (RECT_TOL)


def cell_kit(name, tmp_path, tag="kit"):
    c = CELLS[name]
    block = engine.load_block(name)
    return kit_run(block, f"{name}_pce", [(c["corner"], dict(amplitude_V=c["amplitude"], temp=c["temp"]))],
                   tmp_path, name=f"{name}_{tag}")[0].values


def cell_misses(name, kit, ref, stress=True):
    """Ripple, Vout, PCE, start-up, the peak rail where the cell's `rail` names it; and (stress) every device's
    largest voltage (the bench's st_<device> over |Vgs| |Vds| |Vgd| |Vdb| |Vsb|, cv_<cap> over |V|), the block's
    stress and the largest MIM voltage where `rail` names it, each against the deck's own. A figure the kit
    does not give is a miss."""
    rail = CELLS[name]["rail"]
    pairs = [(f"{name} {k}", kit.get(k), ref[k], RECT_TOL[k]) for k in CELL_FIGS]
    if "vpeak" in rail:
        pairs.append((f"{name} vpeak", kit.get("vpeak"), ref["vpeak"], STRESS_TOL))
    if stress:
        per = ref["stress_by_device"]
        strip = CELLS[name]["core"]
        for dev, v in sorted(per.items()):
            key = ("st_" if len(v) == 5 else "cv_") + dev.removeprefix(strip).replace(".", "_")
            pairs.append((f"{name} {key}", kit.get(key), max(v), STRESS_DEVICE_TOL))
        pairs.append((f"{name} stress", kit.get("stress"), largest(per, range(5)), STRESS_TOL))
        if "cap_v" in rail:
            pairs.append((f"{name} cap_v", kit.get("cap_v"), max(v[0] for v in per.values() if len(v) == 1),
                          STRESS_TOL))
    return misses(pairs)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """{cell: (kit figures, independent figures)}, the four simulations two at a time."""
    from concurrent.futures import ThreadPoolExecutor
    d = tmp_path_factory.mktemp("cells")

    def ref(name):
        c = CELLS[name]
        return ind.rectifying_point(ROOT / "cells" / f"{name}.spice", name, c["amplitude"], c["corner"], c["temp"],
                                    d, f"ind_{name}", load=c["load"], t_stop=c["t_stop"], steps=c["steps"],
                                    extra_libs=c["extra_libs"], options=c["options"], with_stress=True)
    with ThreadPoolExecutor(1) as ex:       # each kit deck and each reference is one ngspice: two at a time
        kits = {n: ex.submit(cell_kit, n, d) for n in CELLS}
        refs = {n: ref(n) for n in CELLS}
        return {n: (kits[n].result(), refs[n]) for n in CELLS}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_figures_against_the_independent_deck(name, cells):
    kit, ref = cells[name]
    bad = cell_misses(name, kit, ref)
    assert not bad, "\n".join(bad)


def test_cell_checks_fail_on_max_minus_mean_and_min_for_max(cells, monkeypatch, tmp_path):
    """Faults in one run of each cell, on figures apart: the ripple as max - mean (bench template), every
    device's largest voltage taken as its least (aver_rect.cells.stress_lets, which both benches use: the block's
    stress and the cascade's MIM voltage follow), and the cascade's peak rail taken as the rail's least."""
    from concurrent.futures import ThreadPoolExecutor
    from aver_rect import cells as kit_cells
    from aver_rect.blocks import hybrid as hyb_mod
    plant(monkeypatch, tmp_path, "_rectifier_point.j2", "let m_ripple = 1000*(m_vmax-m_vmin)",
          "let m_ripple = 1000*(m_vmax-m_vout)")

    def least_for_largest(devs):
        lines, mos, caps = kit_cells.stress_lets(devs)
        assert all("vecmax(" in ln for ln in lines)
        return [ln.replace("vecmax(", "vecmin(") for ln in lines], mos, caps
    plant(monkeypatch, tmp_path, "cascade_pce.sp.j2", "meas tran m_vpeak max v(VOUT)", "meas tran m_vpeak min v(VOUT)")
    monkeypatch.setattr(engine, "stress_lets", least_for_largest)
    monkeypatch.setattr(hyb_mod, "stress_lets", least_for_largest)
    with ThreadPoolExecutor(JOBS) as ex:
        kits = dict(zip(CELLS, ex.map(lambda n: cell_kit(n, tmp_path, "planted"), CELLS)))
    for name, kit in kits.items():
        bad = cell_misses(name, kit, cells[name][1])
        assert any(m.startswith(f"{name} ripple: ") for m in bad), f"{name}: ripple check did not fail: {bad}"
        assert any(m.startswith(f"{name} stress: ") for m in bad), f"{name}: stress check did not fail: {bad}"
    for fig in ("vpeak", "cap_v"):
        assert any(m.startswith(f"cascade {fig}: ") for m in cell_misses("cascade", kits["cascade"],
                                                                          cells["cascade"][1])), fig


# ---------------------------------------------------------------- stimulator: quiescent current and accuracy
IQ_AT = dict(corner="ff/typ/typ", temp=125.0, vdd=2.0, code=15)     # hot fast: leakage beside the 1 uA reference


def iq_kit(tmp_path, name="iq"):
    c = IQ_AT
    return kit_run(STIM, "stimulator_quiescent", [(c["corner"], dict(supply_V=c["vdd"], code=c["code"],
                                                                       temp=c["temp"]))], tmp_path, name=name)[0]


@pytest.fixture(scope="module")
def iq_ref(tmp_path_factory):
    c = IQ_AT
    return ind.stimulator_quiescent(c["corner"], c["temp"], c["vdd"], c["code"], tmp_path_factory.mktemp("iq"))


def test_quiescent_current_against_the_independent_deck(iq_ref, tmp_path):
    assert iq_ref > 1.0                                               # the reference's 1 uA and the leakage
    bad = misses([("iq", iq_kit(tmp_path).values["iq"], iq_ref, IQ_TOL)])
    assert not bad, "\n".join(bad)


def test_quiescent_check_fails_at_27_c(iq_ref, monkeypatch, tmp_path):
    plant(monkeypatch, tmp_path, "stimulator_quiescent.sp.j2", "option temp={{ p.temp }}", "option temp=27")
    assert misses([("iq", iq_kit(tmp_path, "iq27").values["iq"], iq_ref, IQ_TOL)])


# the accuracy row's figure is the extreme of six deviations against 5 uA x code (benches/_stimulator_pulse.j2):
# the least and most current of each phase after its 5 us settling and each whole-phase charge over the width.
# The independent deck rebuilds all six from its own waveform at the kit's phase times (the first microseconds
# of a phase depend on how long the reference has settled, so the times must be the same to compare).
DEV_AT = dict(corner="tt/typ/typ", temp=27, vdd=2.0, code=15)        # a c-R3 point: the kit's figures come from r3
DEV_STEP = 0.2             # the kit's 0.5 us maximum step x 0.2 = 0.1 us, its convergence reference step
DEVS = ("dev_c_least", "dev_c_most", "dev_a_least", "dev_a_most", "dev_qc", "dev_qa")


@pytest.fixture(scope="module")
def dev_pair(tmp_path_factory):
    """(the kit's bench at DEV_STEP, the independent deck) at DEV_AT, the two simulations side by side."""
    from concurrent.futures import ThreadPoolExecutor
    from aver_rect.blocks import stimulator as stim_mod
    t = stim_mod.timing(STIM.spec.setup)
    s = STIM.spec.setup
    # the deck's own phase width and gap are the spec's; the lead is the kit's
    assert (ind.STIM["width"], ind.STIM["gap"], ind.STIM["lsb"], ind.STIM["iref"]) == \
        (s["phase_s"], s["gap_s"], s["lsb_A"], s["iref_A"])
    c = DEV_AT
    d = tmp_path_factory.mktemp("dev")
    with ThreadPoolExecutor(1) as ex:
        kit = ex.submit(kit_run, STIM, "stimulator_pulse", [(c["corner"], r3_params(c))], d, None, "fine", DEV_STEP)
        ref = ind.stimulator_pulse(c["corner"], c["temp"], c["vdd"], c["code"], d, c0=t["c0"])
        return kit.result()[0].values, ref


@pytest.fixture(scope="module")
def dev_ref(dev_pair):
    return dev_pair[1]


def dev_misses(kit, ref):
    return misses([(k, kit[k], ref[k], STIM_DEV_TOL) for k in DEVS]
                  + [("code_error", kit["code_error"], ref["code_error"], STIM_DEV_TOL)])


def _dev_kit(r3):
    pts, pulse, _ = r3
    return pulse[pts.index(next(c for c in pts if all(c[k] == v for k, v in DEV_AT.items())))].values


def test_stimulator_accuracy_against_the_independent_deck(r3, dev_pair):
    """The reported figure (code_error) at the kit's own step; its six deviations at the kit's bench with a
    5x finer step, where the measurement itself is what differs (at the 0.5 us step the least and most
    currents right after the settling window are resolved to about 0.25 pt only)."""
    kit_fine, ref = dev_pair
    bad = dev_misses(kit_fine, ref)
    bad += misses([("code_error at the bench's own step", _dev_kit(r3)["code_error"], ref["code_error"],
                    STIM_DEV_TOL)])
    assert not bad, "\n".join(bad)
    # the spread inside a phase is wider than the tolerance: a least taken for a most is seen
    assert ref["dev_a_most"] - ref["dev_a_least"] > 2 * STIM_DEV_TOL[1]


DEV_PLANTS = {
    # a factor of 2: the ideal current with twice the LSB
    "lsb_twice": ("let ideal = {{ lsb }}*{{ p.code }}", "let ideal = 2*{{ lsb }}*{{ p.code }}", "dev_qa"),
    # the anodic phase's most current taken as its minimum
    "min_for_max": ("meas tran m_amax max iel", "meas tran m_amax min iel", "dev_a_most"),
    # the anodic phase read with the cathodic sign
    "anodic_sign": ("let e3 = 100*(m_amin/ideal - 1)", "let e3 = 100*(-m_amin/ideal - 1)", "dev_a_least"),
}


@pytest.mark.parametrize("fault", sorted(DEV_PLANTS))
def test_stimulator_accuracy_check_fails_on_a_planted_fault(fault, dev_ref, monkeypatch, tmp_path):
    old, new, key = DEV_PLANTS[fault]
    plant(monkeypatch, tmp_path, "_stimulator_pulse.j2", old, new)
    c = DEV_AT
    kit = kit_run(STIM, "stimulator_pulse", [(c["corner"], r3_params(c))], tmp_path, name=fault,
                  step_scale=DEV_STEP)[0].values
    bad = dev_misses(kit, dev_ref)
    assert any(m.startswith(f"{key}: ") for m in bad), f"{fault}: the check did not fail: {bad}"


# ---------------------------------------------------------------- the cascade's system bench
# its rows' figures (rail_min, rail_max, code_error, imbalance; t_rail_ms beside them) at one point, held against
# the independent I-V and system decks. ss/bcs/bcs 125 C at 1.5 V: the rail dips about 70 mV in each pulse (a
# minimum taken for a maximum is far outside the tolerance) and stays below the limiter (the reference's levels)
CASC = engine.load_block("cascade")
SYS_AT = dict(corner="ss/bcs/bcs", temp=125.0, amplitude=1.5)
SYS_TOL = {"rail_min": ("abs", 0.005), "rail_max": ("abs", 0.005), "t_rail_ms": ("rel", 5.0),
           "code_error": ("abs", 0.1), "imbalance": ("abs", 0.05)}


def sys_kit(run_dir, name="sys", iv=None):
    """(the kit's cascade_iv Result, its cascade_system figures) at SYS_AT; iv: a cascade_iv Result to reuse."""
    c = SYS_AT
    at = [(c["corner"], dict(amplitude_V=c["amplitude"], temp=c["temp"]))]
    if iv is None:
        iv = kit_run(CASC, "cascade_iv", at, run_dir, name=f"{name}_iv")[0]
    return iv, kit_run(CASC, "cascade_system", at, run_dir, name=name, prior={iv.point.id: iv})[0].values


@pytest.fixture(scope="module")
def sys_pair(tmp_path_factory):
    """(the kit's cascade_iv Result, its system figures, the independent figures) at SYS_AT, the kit's two decks
    beside the reference's two."""
    from concurrent.futures import ThreadPoolExecutor
    from aver_rect.blocks import cascade as casc_mod
    k, tm = casc_mod.SYSTEM, ind.sys_timing()
    # the figures are defined at the kit's pulses and phase times, reservoir, code and reference: the deck's own
    # are the same; its I-V levels are the kit's up to its top level (the averaged sources compare level by level)
    assert (tuple(k["pulses"]), k["stop"], k["reservoir_F"], k["code"], k["v_ready"]) == \
        tuple(ind.SYS[x] for x in ("pulses", "stop", "reservoir", "code", "v_ready"))
    assert (k["lsb_A"], k["iref_A"], k["settle"], k["edge"]) == \
        tuple(ind.STIM[x] for x in ("lsb", "iref", "settle", "edge"))
    assert all(k[x] == pytest.approx(tm[x], abs=1e-12) for x in tm), (k, tm)
    levels = ind.SYS_IV["levels"]
    assert tuple(casc_mod.IV["levels"][:len(levels)]) == levels
    c = SYS_AT
    d = tmp_path_factory.mktemp("sys")
    with ThreadPoolExecutor(1) as ex:       # one kit deck and one reference deck at a time
        kit = ex.submit(sys_kit, d)
        ref = ind.system_point(c["corner"], c["temp"], ind.cascade_iv(c["corner"], c["temp"], c["amplitude"], d), d)
        return (*kit.result(), ref)


def sys_misses(kit, ref):
    return misses((f"system {k}", kit[k], ref[k], tol) for k, tol in SYS_TOL.items())


def test_system_figures_against_the_independent_deck(sys_pair):
    _, kit, ref = sys_pair
    bad = sys_misses(kit, ref)
    assert not bad, "\n".join(bad)
    # the point dips: the rail's least and most lie far apart against the tolerance (a swap is seen), and the
    # reference's own figures keep the rows' meaning
    assert ref["rail_max"] - ref["rail_min"] > 5 * SYS_TOL["rail_min"][1]
    assert 2.0 < ref["rail_min"] < ref["rail_max"] < 3.3 and ref["imbalance"] > 0


SYS_PLANTS = {
    # one run, three faults on figures apart: the rail's least and most exchanged (both lines: then rail_min >
    # rail_max), the ideal current doubled (every deviation), the imbalance with the anodic charge's sign turned
    "swap_double_sign": ([("meas tran m_rmin min v(RAIL)", "meas tran m_rmin max v(RAIL)"),
                          ("meas tran m_rmax max v(RAIL)", "meas tran m_rmax min v(RAIL)"),
                          ("let ideal = {{ sys.lsb_A * sys.code }}", "let ideal = 2*{{ sys.lsb_A * sys.code }}"),
                          ("let imb = 100*abs(q_c + q_as)/abs(q_c)", "let imb = 100*abs(q_c - q_as)/abs(q_c)")],
                         ("rail_min", "rail_max", "code_error", "imbalance")),
    # the system at 27 C (its averaged source still the point's own I-V at 125 C): the stimulator's error moves
    "temp_27": ([("option temp={{ p.temp }}", "option temp=27")], ("code_error",)),
}


@pytest.mark.parametrize("fault", sorted(SYS_PLANTS))
def test_system_check_fails_on_a_planted_fault(fault, sys_pair, monkeypatch, tmp_path):
    """The planted system deck runs on the kit's own I-V result of the fixture (the faults are the system
    template's)."""
    iv, _, ref = sys_pair
    edits, figs = SYS_PLANTS[fault]
    for old, new in edits:
        plant(monkeypatch, tmp_path, "cascade_system.sp.j2", old, new)
    kit = sys_kit(tmp_path, fault, iv)[1]
    bad = sys_misses(kit, ref)
    assert {k for k in figs if any(m.startswith(f"system {k}: ") for m in bad)} == set(figs), \
        f"{fault}: the check did not fail on {figs}: {bad}"
    if "rail_min" in figs:      # the rows' own meaning, which the short form holds, fails on the swap too
        assert kit["rail_min"] > kit["rail_max"]


# ---------------------------------------------------------------- the extracted rectifier
# the good sign-off re-simulates the R+C netlist over its plan (aver_rect.layout.pex); one of its points, held
# against the independent deck run on the same extracted netlist. ss/bcs 125 C at 1.5 V: the lowest Vout, where
# the extracted and the schematic netlists differ most
XT_AT = dict(corner="ss/bcs/typ", temp=125.0, amplitude=1.5)
XT_FIGS = ("vout", "pce", "ripple", "t_startup")


def _resim_point(res, label, temp):
    rd = Path(res["pex"]["run_dir"]) / label
    want = engine.make_point(RECT, rect_mod.BENCH, dict(amplitude_V=XT_AT["amplitude"], temp=temp)).id
    got = [r for r in engine.load_results(rd / "results.points.json")
           if r.bench == rect_mod.BENCH and r.corner == XT_AT["corner"] and r.point.id == want]
    assert len(got) == 1 and got[0].ok, f"{rd}: point {XT_AT['corner']} {want}: {got and got[0].error}"
    return got[0].values


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    from signoff_shared import good_signoff
    res = good_signoff()
    netlist = res["pex"]["extract"]["rc"]["sim_netlist"]
    c = XT_AT
    ref = ind.rectifying_point(netlist, "rectifier", c["amplitude"], c["corner"], c["temp"],
                               tmp_path_factory.mktemp("xt"), "extracted_rc", t_stop=7e-6)
    return res, ref


def xt_misses(kit, ref):
    return misses((f"extracted {k}", kit[k], ref[k], RECT_TOL[k]) for k in XT_FIGS)


def test_extracted_point_against_the_independent_deck(extracted):
    res, ref = extracted
    bad = xt_misses(_resim_point(res, "rc", XT_AT["temp"]), ref)
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("fault", ["schematic_for_extracted", "temp_27"])
def test_extracted_check_fails_on_the_wrong_netlist_or_temperature(fault, extracted):
    """The sign-off's own runs hold both faults without a new simulation: the schematic's figure at the same
    point, and the R+C netlist's figure at 27 C."""
    res, ref = extracted
    kit = _resim_point(res, "schematic", XT_AT["temp"]) if fault == "schematic_for_extracted" else \
        _resim_point(res, "rc", 27.0)
    assert any(m.startswith("extracted vout: ") for m in xt_misses(kit, ref)), fault


# ---------------------------------------------------------------- the independent deck against the cases
def test_independent_deck_reproduces_the_cases(stress_ref, dev_ref):
    """The reference itself, where a case gives the same point: the stress point is a c-R2 point (T/200 and a
    7 us run against the case's T/400 and 434 cycles), the accuracy point a c-R3 point (at the kit's 25 us lead
    there, not the case's 30 us)."""
    c = _r2_one(case_yaml(R2, "points.yaml"), STRESS_AT)
    bad = misses((f"deck c-R2 {fig}", stress_ref[key], c[fig], tol) for fig, (key, tol) in R2_FIGS.items()
                 if fig in c)
    c = next(c for c in case_yaml(R3, "points.yaml") if all(c[k] == v for k, v in DEV_AT.items()))
    bad += misses((f"deck c-R3 {fig}", dev_ref[fig], c[fig], tol) for fig, (_, tol) in R3_PULSE.items())
    assert not bad, "\n".join(bad)


# ---------------------------------------------------------------- the independent measurement's own gates
def _raw(tmp_path, names, rows):
    head = ["Title: t", "Date: d", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"] + [f"\t{k}\t{n}\tx" for k, n in enumerate(names)] + ["Values:"]
    body = [f" {k}\t" + "\n\t".join(f"{v:.12e}" for v in row) for k, row in enumerate(rows)]
    f = tmp_path / "w.raw"
    f.write_text("\n".join(head + body) + "\n")
    return f


def test_raw_reader_reads_values_and_refuses_a_short_file(tmp_path):
    f = _raw(tmp_path, ["time", "v(vout)"], [(0.0, 0.0), (1e-9, 0.5), (2e-9, 1.0)])
    w = ind.read_raw(f)
    assert list(w) == ["time", "v(vout)"] and w["v(vout)"].tolist() == [0.0, 0.5, 1.0]
    f.write_text(f.read_text().replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(ind.Failed, match="expected 2 x 4"):
        ind.read_raw(f)


def _waves(settle_ramp):
    """A 13.56 MHz rectifier-like waveform: Vout 1 V with a 20 mV ripple and a ramp of `settle_ramp` V over the
    last two windows; input power twice the load's."""
    import numpy as np
    f = 13.56e6
    t = np.linspace(0, 60 / f, 60 * 400 + 1)
    ramp = settle_ramp * (t / t[-1])
    vout = 1.0 + ramp + 0.01 * np.sin(2 * np.pi * f * t)
    i_load = vout / 20e3
    return f, t[-1], dict(time=t, **{"v(vout)": vout, "i(val)": i_load, "v(rfp)": np.ones_like(t),
                                     "i(vap)": vout * i_load, "v(rfn)": np.ones_like(t), "i(van)": vout * i_load})


def test_reference_figures_and_its_settling_gate():
    f, stop, w = _waves(0.0)
    fig = ind.rectifier_figures(w, f, stop)
    assert fig["pce"] == pytest.approx(50.0, abs=1e-6) and fig["vout"] == pytest.approx(1.0, abs=1e-6)
    assert fig["ripple"] == pytest.approx(20.0, rel=1e-3) and fig["t_startup"] == 0.0
    # just inside the gate (Vout moving 0.09 % between the two windows) passes, just past it (0.11 %) fails
    for pct, ok in ((0.09, True), (0.11, False)):
        f, stop, w = _waves(pct / 100 * 3)          # the two 20-cycle windows' means lie a third of the run apart
        if ok:
            assert ind.rectifier_figures(w, f, stop)["drift"] < ind.SETTLED_PCT
        else:
            with pytest.raises(ind.Failed, match="not settled"):
                ind.rectifier_figures(w, f, stop)


def test_device_reader_expands_sub_circuits_and_refuses_an_unknown_one(tmp_path):
    ports = {"rfp": "rfp", "rfn": "rfn", "vout": "vout", "vss": "0"}
    devs = ind.devices(RECT.cell, "rectifier", ports)
    assert [(d[0], d[1]) for d in devs if d[1] != "cap_cmim"] == [
        ("xmn1", "sg13_hv_nmos"), ("xmn2", "sg13_hv_nmos"), ("xmp1", "sg13_hv_pmos"), ("xmp2", "sg13_hv_pmos")]
    assert devs[3] == ("xmn1", "sg13_hv_nmos", ["xdut.x", "xdut.y", "0", "0"])
    casc = ind.devices(ROOT / "cells" / "cascade.spice", "cascade", ports)
    assert sum(d[1] != "cap_cmim" for d in casc) == 12 and sum(d[1] == "cap_cmim" for d in casc) == 9
    assert ("xs2.xmn1", "sg13_hv_nmos", ["xdut.xs2.x", "xdut.xs2.y", "xdut.mid", "xdut.mid"]) in casc
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt top A B\nX1 A B nosuch w=1u\nXM1 A B 0 0 sg13_hv_nmos w=1u l=1u\n.ends top\n")
    with pytest.raises(ind.Failed, match="nosuch: neither a sub-circuit"):
        ind.devices(bad, "top", {"a": "a", "b": "b"})


def test_system_figures_from_known_waveforms():
    """A rail ramping to 2.5 V by 2 ms and dipping 70 mV in each pulse; each pulse's cathodic current 1 % above
    5 uA x 15 and its anodic 2 % below: the reference's figures are those, with their signs."""
    import numpy as np
    s, tm = ind.SYS, ind.sys_timing()
    t = np.arange(0, s["stop"] + 1e-9, 0.25e-6)
    rail = np.minimum(2.5, 2.5 * t / 2e-3)
    i = np.zeros_like(t)
    ideal = ind.STIM["lsb"] * s["code"]
    for p in s["pulses"]:
        rail[(t >= p + tm["pd_off"]) & (t <= p + tm["s0"])] = 2.43
        i[(t >= p + tm["c0"]) & (t <= p + tm["c1"])] = -1.01 * ideal
        i[(t >= p + tm["a0"]) & (t <= p + tm["a1"])] = 0.98 * ideal
    w = {"time": t, "v(rail)": rail, "i(vel)": i}
    fig = ind.system_figures(w, 2.9)
    assert (fig["rail_min"], fig["rail_max"]) == (pytest.approx(2.43), pytest.approx(2.5))
    assert fig["t_rail_ms"] == pytest.approx(1.6, rel=1e-6)
    assert fig["code_error"] == pytest.approx(-2.0, abs=0.02)                  # the anodic phase, its sign kept
    assert fig["imbalance"] == pytest.approx(100 * 0.03 / 1.01, abs=0.02)
    with pytest.raises(ind.Failed, match="above the top I-V level"):
        ind.system_figures(w, 2.45)
    with pytest.raises(ind.Failed, match="stopped at"):
        ind.system_figures({k: v[t < 20e-3] for k, v in w.items()}, 2.9)


# ---------------------------------------------------------------- every figure kind a row judges is held
def held_kinds():
    """{(bench, measure)}: every figure kind that a comparison of this file, or the hybrid's case c-H1
    (tests/test_hybrid.py), holds against a measurement made apart from the bench templates, read from the tables
    those comparisons run on (a kind leaves this set when it leaves the comparison)."""
    from test_hybrid import H1_FIGS
    kinds = {(rect_mod.BENCH, key) for key, _ in R2_FIGS.values()} | {(rect_mod.BENCH, "stress")}
    kinds |= {(f"{n}_pce", k) for n, c in CELLS.items() for k in CELL_FIGS + ("stress",) + c["rail"]}
    kinds |= {("hybrid_pce", k) for k in H1_FIGS}
    kinds |= {("stimulator_pulse", key) for key, _ in R3_PULSE.values()} | {("stimulator_pulse", "code_error")}
    kinds |= {("stimulator_quiescent", key) for key, _ in R3_QUIET.values()}
    return kinds | {("cascade_system", k) for k in SYS_TOL}


def unheld(specs):
    """['block row (bench measure)'] of every SPICE row whose figure kind no independent comparison holds."""
    kinds = held_kinds()
    return [f"{s.block} {r.id} ({r.bench} {r.measure})" for s in specs for r in s.spice_rows()
            if (r.bench, r.measure) not in kinds]


def test_every_figure_kind_a_row_judges_is_held():
    """Every row of every block judges a figure that is held against an independent measurement; a row that
    judges a kind nothing holds is named (a copy of the cascade's spec with the row sys_rail_min measuring
    t_rail_ms, a figure of its bench that is held, and then `t_end`, one that is not)."""
    from aver_rect.spec import blocks, load_spec, spec_path
    specs = [load_spec(spec_path(b)) for b in blocks()]
    assert sum(len(s.spice_rows()) for s in specs) > 30 and not unheld(specs), unheld(specs)
    casc = next(s for s in specs if s.block == "cascade")
    row = casc.row("sys_rail_min")
    row.measure = "t_rail_ms"
    assert not unheld([casc])
    row.measure = "t_end"
    assert unheld([casc]) == ["cascade sys_rail_min (cascade_system t_end)"]
