"""A measurement written apart from the kit's benches: its own SPICE decks (no bench template, no `.meas`, no
`let` of the kit), its own source elements and timing, raw waveforms written by ngspice (`write`, ascii) and every
figure computed here in numpy. The kit's figures are held against these in tests/test_independent.py.

What is shared with the kit is only what both must share to simulate the same circuit: the cell netlists, the
PDK's corner libraries and the ngspice runner (aver_rect.ngspice.run_deck: the PDK's .spiceinit beside the deck).

Rectifying cells (rectifier, hybrid, cascade and an extracted rectifier netlist; ports RFP RFN VOUT VSS):
  drive   two sine sources, A/2 each, the second with a 180 degree phase (not a negative amplitude), each
          feeding its pin through a 0 V ammeter; the load through its own 0 V ammeter
  start   from the operating point with the drive at 0 V (the output discharged: the load ties it to ground)
  window  the last `cycles` whole periods before the end; Vout over the `cycles` before them may differ by at
          most SETTLED_PCT (else the reference has not settled: a failure, never a figure)
  PCE     100 * integral(v(VOUT) i(load)) / integral(v(RFP) i(RFP) + v(RFN) i(RFN)) over the window
  Vout    time average of v(VOUT) over the window; ripple = (max - min) of v(VOUT) over the window, in mV
  start-up  first time v(VOUT) reaches 90 % of Vout (linear between samples), in us
  peak    the largest v(VOUT) over the whole transient, start-up included
  stress  per transistor of the cell netlist (read and flattened here), max over the whole transient of |Vgs|,
          |Vds|, |Vgd|, |Vdb|, |Vsb|; per cap_cmim its largest |V|
Stimulator (ports VDD VSS IREF B0..B3 PHC PHA SHORT PD ELA ELB):
  pulse   PD and SHORT high until 5 us, cathodic phase, gap, anodic phase; electrode 1 kOhm + 10 nF with a 0 V
          ammeter; mean current of each phase from 5 us after its start to its end, whole-phase charges, and the
          kit's accuracy figure rebuilt from the waveforms (the extreme of the six deviations against
          5 uA x code: min and max of each settled phase, each phase's charge over the phase width)
  quiescent  operating point with PD high, SHORT high, both phases off: the current out of the supply.
Cascade system (the cascade's averaged current, 100 nF reservoir, the stimulator at code 15 on the rail):
  I-V     the cascade cell driven as above, its VOUT forced through a 0 V ammeter by a staircase of rail levels
          from the operating point, each level held 5 us (the first 10 us); the current averaged over the last
          30 RF periods of each level, whose two halves may differ by at most 0.1 uA or 0.2 % (else a failure)
  system  that current against the rail as a table-controlled current source into the rail, the reservoir, the
          stimulator with its 1 uA reference drawn from the rail, its code bits tied to the rail, PD, SHORT and
          the phases as 0/1 timing waves times the rail (polynomial sources); electrode as above; gear, from
          `uic` (reservoir empty); rail_min and rail_max over [first pulse - 50 us, end], the rail's first
          crossing of 2.0 V, and per pulse the six deviations and the charge imbalance of the stimulator's own
          figures (Qa up to 0.5 us before SHORT), code_error the extreme of them all, imbalance the largest.
"""
import re
from pathlib import Path

import numpy as np

from aver_rect import ROOT
from aver_rect.ngspice import first_error, ignored_line, run_deck

PASSIVES = ("cap_cmim", "rhigh", "rppd", "rsil")
LIB_FILES = {"mos": ("cornerMOShv.lib", "mos"), "cap": ("cornerCAP.lib", "cap"), "res": ("cornerRES.lib", "res")}


class Failed(AssertionError):
    """The independent simulation did not give its waveforms: a failed figure, never a number."""


def libs(corner, extra=()):
    """`.lib` lines of a corner 'mos/cap/res' (written here, not by the kit's Corner)."""
    mos, cap, res = corner.split("/")
    out = [f".lib {f} {p}_{s}" for (f, p), s in zip(LIB_FILES.values(), (mos, cap, res))]
    return "\n".join(out + list(extra))


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """{vector name (lower case): array} of an ngspice ascii raw file holding one plot."""
    text = Path(path).read_text(errors="replace")
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise Failed(f"{path}: no 'Values:' section (not an ascii raw file)")
    n_var = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    n_pts = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    names = re.search(r"^Variables:\s*\n(.*)", head, re.M | re.S).group(1).splitlines()[:n_var]
    names = [ln.split()[1].lower() for ln in names]
    tok = body.split()
    vals = np.array([float(x.split(",")[0]) for k, x in enumerate(tok) if k % (n_var + 1)], dtype=float)
    if vals.size != n_var * n_pts:
        raise Failed(f"{path}: {vals.size} values, expected {n_var} x {n_pts}")
    vals = vals.reshape(n_pts, n_var)
    return {n: vals[:, k] for k, n in enumerate(names)}


def simulate(deck, work, name):
    """Run one deck; {name: array} of the raw file `<name>.raw` it writes. A deck that does not write it fails
    with ngspice's own first error line, one of which ngspice skipped a line with that line."""
    work = Path(work)
    raw = work / f"{name}.raw"
    raw.unlink(missing_ok=True)
    rc, log = run_deck(deck, work, name)
    text = Path(log).read_text(errors="replace")
    if rc != 0 or not raw.is_file():
        raise Failed(f"{work / name}.sp: ngspice exit {rc}, no raw file; first error: '{first_error(text)}' "
                     f"(log {log})")
    if ignored_line(text):
        raise Failed(f"{work / name}.sp: ngspice skipped part of the deck: '{ignored_line(text)}' (log {log})")
    return read_raw(raw)


# ---------------------------------------------------------------- the cell's devices
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def _subckts(path, into=None):
    """{name: (pins, [instance words])} of a netlist file and the files it .includes (relative to it)."""
    into = {} if into is None else into
    path = Path(path)
    name = None
    for ln in path.read_text().replace("\n+", " ").splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".include":
            _subckts(path.parent / w[1].strip("'\""), into)
        elif key == ".subckt":
            name = w[1].lower()
            into[name] = ([p.lower() for p in w[2:] if "=" not in p], [])
        elif key == ".ends":
            name = None
        elif name and key[0] == "x":
            into[name][1].append(w)
    return into


def devices(cell, subckt, ports, inst="xdut"):
    """[(path, model, nodes)] of every transistor (nodes d g s b) and cap_cmim (nodes p m) under `subckt`, sub-
    circuits expanded; ports maps the subckt's pins to the deck's nodes, other nodes are named as ngspice names
    them (<inst>.<instance>...<node>); ground is '0'. Resistors and diodes carry no stress figure here."""
    subs = _subckts(cell)
    if subckt.lower() not in subs:
        raise Failed(f"{cell}: no .subckt {subckt}")
    out = []

    def walk(name, conn, prefix):
        pins, body = subs[name]
        here = dict(zip(pins, conn))
        for w in body:
            model = [t for t in w[1:] if "=" not in t][-1].lower()
            k = next(i for i in range(1, len(w)) if w[i].lower() == model)
            nodes = [here.get(n.lower(), "0" if n == "0" else f"{prefix}.{n.lower()}") for n in w[1:k]]
            path = f"{prefix}.{w[0].lower()}"
            if model in subs:
                walk(model, nodes, path)
            elif model in MOS or model == "cap_cmim":
                if len(nodes) != (4 if model in MOS else 2):
                    raise Failed(f"{cell}: {w[0]} of {model} has {len(nodes)} nodes")
                out.append((path.split(".", 1)[1], model, nodes))
            elif model not in PASSIVES + ("isolbox",):
                raise Failed(f"{cell}: {w[0]} of {model}: neither a sub-circuit of the cell nor a PDK device")
    walk(subckt.lower(), [ports[p] for p in subs[subckt.lower()][0]], inst)
    if not any(m in MOS for _, m, _ in out):
        raise Failed(f"{cell}: no transistor under subckt {subckt}")
    return out


def stress(w, devs):
    """{device: (max |Vgs|, |Vds|, |Vgd|, |Vdb|, |Vsb|)} of each transistor and {device: (max |V|,)} of each cap,
    over the whole transient."""
    def v(node):
        return np.zeros_like(w["time"]) if node == "0" else w[f"v({node})"]
    out = {}
    for name, model, nodes in devs:
        if model in MOS:
            d, g, s, b = (v(n) for n in nodes)
            out[name] = tuple(float(np.max(np.abs(x - y))) for x, y in ((g, s), (d, s), (g, d), (d, b), (s, b)))
        else:
            out[name] = (float(np.max(np.abs(v(nodes[0]) - v(nodes[1])))),)
    return out


# ---------------------------------------------------------------- waveform arithmetic
def integral(t, y, t0, t1):
    """Trapezoidal integral of samples y(t) over [t0, t1], the ends interpolated onto the window."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def mean(t, y, t0, t1):
    return integral(t, y, t0, t1) / (t1 - t0)


def extremes(t, y, t0, t1):
    inner = (t >= t0) & (t <= t1)
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(yy.min()), float(yy.max())


def first_crossing(t, y, level):
    """First time y rises to `level` (linear between samples); None when it never does."""
    k = np.flatnonzero(y >= level)
    if not k.size:
        return None
    i = int(k[0])
    if i == 0:
        return float(t[0])
    return float(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))


# ---------------------------------------------------------------- rectifying cells
# timing of the independent rectifier deck: a finer step than the kit's bench and a longer run, measured over
# its own window (tests/test_independent.py measures the agreement this gives)
RECT_STEPS = 200
RECT_CYCLES = 20
SETTLED_PCT = 0.1          # the reference's own Vout may move at most this much between its last two windows


def rectifier_deck(cell, subckt, amplitude, corner, temp, freq=13.56e6, load=20e3, t_stop=10e-6,
                   steps=RECT_STEPS, extra_libs=(), options=(), name="ind", nodes=()):
    """nodes: internal nodes of the cell (as ngspice names them) to write beside the ports and ammeters."""
    period = 1.0 / freq
    vectors = ["v(rfp)", "v(rfn)", "v(vout)", "i(vap)", "i(van)", "i(val)"] + [f"v({n})" for n in nodes]
    step = period / steps
    lines = [f"* independent rectifier deck: {subckt} A={amplitude} V {corner} {temp} C",
             libs(corner, extra_libs),
             f".include {Path(cell).resolve()}",
             *options,
             f".temp {temp}",
             f"XDUT RFP RFN VOUT 0 {subckt}",
             f"VSP sp 0 sin(0 {amplitude / 2} {freq} 0 0 0)",
             f"VSN sn 0 sin(0 {amplitude / 2} {freq} 0 0 180)",
             "VAP sp RFP 0",
             "VAN sn RFN 0",
             f"RLOAD VOUT nl {load}",
             "VAL nl 0 0",
             ".control",
             "set filetype=ascii",
             "save " + " ".join(vectors),
             f"tran {step:.6e} {t_stop:.6e} 0 {step:.6e}",
             f"write {name}.raw " + " ".join(vectors),
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def rectifier_figures(w, freq, t_stop, cycles=RECT_CYCLES):
    """PCE, Vout, ripple, start-up, drift from the raw waveforms of rectifier_deck."""
    t = w["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise Failed(f"transient stopped at {t[-1]:.4g} s of {t_stop:.4g} s")
    period = 1.0 / freq
    t1 = t[-1]
    t0 = t1 - cycles * period
    tp = t0 - cycles * period
    vout = w["v(vout)"]
    p_in = w["v(rfp)"] * w["i(vap)"] + w["v(rfn)"] * w["i(van)"]
    p_load = vout * w["i(val)"]
    vmean = mean(t, vout, t0, t1)
    vmin, vmax = extremes(t, vout, t0, t1)
    t90 = first_crossing(t, vout, 0.9 * vmean)
    drift = 100 * abs(vmean - mean(t, vout, tp, t0)) / abs(vmean)
    if drift > SETTLED_PCT:
        raise Failed(f"the reference has not settled: Vout moves {drift:.3g} % between its last two windows of "
                     f"{cycles} cycles (at most {SETTLED_PCT:g} %)")
    return dict(pce=100 * integral(t, p_load, t0, t1) / integral(t, p_in, t0, t1), vout=vmean,
                ripple=1e3 * (vmax - vmin), t_startup=None if t90 is None else 1e6 * t90, drift=drift,
                vpeak=float(np.max(vout)))


def rectifying_point(cell, subckt, amplitude, corner, temp, work, name, freq=13.56e6, load=20e3, t_stop=10e-6,
                     steps=RECT_STEPS, extra_libs=(), options=(), with_stress=False):
    """The figures of one point of a rectifying cell (with_stress: and every device's largest voltages)."""
    ports = {"rfp": "rfp", "rfn": "rfn", "vout": "vout", "vss": "0"}
    devs = devices(cell, subckt, ports) if with_stress else []
    inner = sorted({n for _, _, nodes in devs for n in nodes if n not in ports.values()})
    deck = rectifier_deck(cell, subckt, amplitude, corner, temp, freq, load, t_stop, steps, extra_libs, options,
                          name, inner)
    w = simulate(deck, work, name)
    fig = rectifier_figures(w, freq, t_stop)
    if with_stress:
        fig["stress_by_device"] = stress(w, devs)
    return fig


# ---------------------------------------------------------------- stimulator
STIM_CELL = ROOT / "cells" / "stimulator.spice"
STIM = dict(lsb=5e-6, iref=1e-6, r_el=1e3, c_el=10e-9, edge=10e-9, pd_off=5e-6, c0=30e-6, width=50e-6, gap=10e-6,
            settle=5e-6, step=20e-9)


def _stim_sources(vdd, code, pd_pwl, sh_pwl, pc_pwl, pa_pwl):
    bits = [(code >> k) & 1 for k in range(4)]
    return [f"VSUP sup 0 {vdd}",
            "VAMP sup vdd 0",
            f"IIREF vdd iref {STIM['iref']}",
            *(f"VB{k} b{k} 0 {vdd if b else 0}" for k, b in enumerate(bits)),
            f"VPD pd 0 {pd_pwl}", f"VSH sh 0 {sh_pwl}", f"VPC phc 0 {pc_pwl}", f"VPA pha 0 {pa_pwl}",
            "XDUT vdd 0 iref b0 b1 b2 b3 phc pha sh pd ela elb stimulator",
            f"RSER ela mid {STIM['r_el']}",
            "VEL mid cap 0",
            f"CSER cap elb {STIM['c_el']}"]


def stim_timing(c0=None):
    """Phase edges (s): cathodic c0-c1, gap, anodic a0-a1, end of the transient."""
    s = STIM
    c0 = s["c0"] if c0 is None else c0
    c1 = c0 + s["width"]
    a0 = c1 + s["gap"]
    return dict(c0=c0, c1=c1, a0=a0, a1=a0 + s["width"], stop=a0 + s["width"] + 10e-6)


def _pwl(vdd, *edges):
    """A logic level at vdd or 0 from (time, level) steps, each edge STIM['edge'] long."""
    pts, level = [(0.0, edges[0][1])], edges[0][1]
    for t, new in edges[1:]:
        pts += [(t, level), (t + STIM["edge"], new)]
        level = new
    return "pwl(" + " ".join(f"{t:.9g} {vdd * lv:.6g}" for t, lv in pts) + ")"


def phase_deviations(t, i, c0, c1, a0, a1, qc, qa, ideal):
    """The six deviations (%) of a pulse against `ideal`: the least and most current of the cathodic phase (c0-c1)
    and of the anodic (a0-a1), each after STIM['settle'], and each phase's charge (qc, qa) over its width. i: the
    ammeter's current from ELA towards ELB (cathodic, pulled out of ELA, is negative)."""
    c_least, c_most = extremes(t, -i, c0 + STIM["settle"], c1)
    a_least, a_most = extremes(t, i, a0 + STIM["settle"], a1)
    return [100 * (x / ideal - 1) for x in (c_least, c_most, a_least, a_most, -qc / (c1 - c0), qa / (a1 - a0))]


def stimulator_pulse(corner, temp, vdd, code, work, name="stim", c0=None):
    """Mean current of each phase, whole charges, imbalance and the six-deviation accuracy figure. c0: start of
    the cathodic phase (s; the reference settles from PD low at 5 us until then, and the phases' first
    microseconds depend on it: a figure is compared at the phase times of the bench it is held against)."""
    tm = stim_timing(c0)
    s = STIM
    pd = _pwl(vdd, (0, 1), (s["pd_off"], 0))
    sh = _pwl(vdd, (0, 1), (s["pd_off"], 0))
    pc = _pwl(vdd, (0, 0), (tm["c0"], 1), (tm["c1"], 0))
    pa = _pwl(vdd, (0, 0), (tm["a0"], 1), (tm["a1"], 0))
    h = s["step"]
    deck = "\n".join([f"* independent stimulator pulse: {corner} {temp} C VDD {vdd} code {code}",
                      libs(corner), f".include {STIM_CELL}", f".temp {temp}",
                      ".options method=gear reltol=1e-4",
                      *_stim_sources(vdd, code, pd, sh, pc, pa),
                      ".control", "set filetype=ascii", f"tran {h:.6e} {tm['stop']:.6e} 0 {h:.6e}",
                      f"write {name}.raw time i(vel)", "quit", ".endc", ".end"]) + "\n"
    w = simulate(deck, work, name)
    t, i = w["time"], w["i(vel)"]
    if t[-1] < tm["stop"] * (1 - 1e-6):
        raise Failed(f"transient stopped at {t[-1]:.4g} s of {tm['stop']:.4g} s")
    mid = 0.5 * (tm["c1"] + tm["a0"])
    # current through the 0 V ammeter from ELA towards ELB: cathodic (pulled out of ELA) is negative
    qc = integral(t, i, s["pd_off"] + 1e-6, mid)
    qa = integral(t, i, mid, tm["stop"])
    dev = dict(zip(("dev_c_least", "dev_c_most", "dev_a_least", "dev_a_most", "dev_qc", "dev_qa"),
                   phase_deviations(t, i, tm["c0"], tm["c1"], tm["a0"], tm["a1"], qc, qa, s["lsb"] * code)))
    return dict(i_cath=-1e6 * mean(t, i, tm["c0"] + s["settle"], tm["c1"]),
                i_anod=1e6 * mean(t, i, tm["a0"] + s["settle"], tm["a1"]),
                qc_nC=-1e9 * qc, qa_nC=1e9 * qa, imbalance=100 * abs(abs(qc) - abs(qa)) / abs(qc),
                code_error=max(dev.values(), key=abs), **dev)


def stimulator_quiescent(corner, temp, vdd, code, work, name="stimq"):
    """Supply current (uA) with PD high, SHORT high, both phases off: an operating point."""
    deck = "\n".join([f"* independent stimulator quiescent current: {corner} {temp} C VDD {vdd} code {code}",
                      libs(corner), f".include {STIM_CELL}", f".temp {temp}",
                      *_stim_sources(vdd, code, f"{vdd}", f"{vdd}", "0", "0"),
                      ".control", "set filetype=ascii", "op", f"write {name}.raw i(vamp)", "quit", ".endc",
                      ".end"]) + "\n"
    w = simulate(deck, work, name)
    return 1e6 * float(w["i(vamp)"][0])


# ---------------------------------------------------------------- cascade system: the rail and the stimulator on it
CASCADE_CELL = ROOT / "cells" / "cascade.spice"
# the cascade's average output current against a forced rail: a staircase from the operating point (drive at
# 0 V), each level held SYS_IV['hold'] (the first 'first' long: the coupling caps charge from nothing), entered by
# a 'ramp' long edge; the current through a 0 V ammeter between the cell's VOUT and the forcing source, averaged
# over the last 2 x 'half' whole RF periods of the level. The means of those two halves may differ by at most
# 'settled_A' or 'settled_pct' of the current, the larger (else the level has not settled: a failure, never a
# figure). Levels: the rail's range up to 2.9 V (above it the limiter's shunt slews for longer than any hold
# here; a system rail that leaves the levels is a failure)
SYS_IV = dict(levels=(0.0, 0.5, 1.0, 1.5, 1.8, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9), hold=5e-6,
              first=10e-6, ramp=0.2e-6, half=15, steps=80, settled_A=0.1e-6, settled_pct=0.2)
# the system: the averaged current into the rail (a table-controlled current source), the reservoir, the
# stimulator from the rail at `code` with its reference drawn from the rail, logic at the rail level (a 0/1
# timing wave times the rail). Each pulse at `pulses[k]` opens with PD and SHORT low at +pd_off (STIM), the
# cathodic phase from +lead, STIM's width and gap, the anodic phase, PD and SHORT high again `short` after it
SYS = dict(reservoir=100e-9, pulses=(5e-3, 15e-3, 25e-3), stop=25.3e-3, lead=25e-6, short=5e-6, code=15,
           v_ready=2.0, before=50e-6, step=0.25e-6)


def cascade_iv(corner, temp, amplitude, work, name="ind_iv", freq=13.56e6):
    """[(rail level V, the cascade's average output current A into the rail)] at transistor level."""
    s = SYS_IV
    period = 1.0 / freq
    ends, pts, t = [], ["0 0"], 0.0
    for k, v in enumerate(s["levels"]):
        if k:
            pts.append(f"{t + s['ramp']:.9g} {v:.6g}")
        t += s["first"] if k == 0 else s["hold"]
        pts.append(f"{t:.9g} {v:.6g}")
        ends.append(t)
    step = period / s["steps"]
    deck = "\n".join([f"* independent cascade I-V: A={amplitude} V {corner} {temp} C",
                      libs(corner, (".lib cornerDIO.lib dio_tt",)),
                      f".include {CASCADE_CELL}", f".temp {temp}",
                      "XDUT RFP RFN VOUT 0 cascade",
                      f"VSP sp 0 sin(0 {amplitude / 2} {freq} 0 0 0)",
                      f"VSN sn 0 sin(0 {amplitude / 2} {freq} 0 0 180)",
                      "VAP sp RFP 0", "VAN sn RFN 0",
                      "VRA VOUT vr 0",
                      "VFORCE vr 0 pwl(" + " ".join(pts) + ")",
                      ".control", "set filetype=ascii",
                      f"tran {step:.6e} {t:.6e} 0 {step:.6e}",
                      f"write {name}.raw time i(vra)", "quit", ".endc", ".end"]) + "\n"
    w = simulate(deck, work, name)
    tt, i = w["time"], w["i(vra)"]
    if tt[-1] < t * (1 - 1e-6):
        raise Failed(f"I-V transient stopped at {tt[-1]:.4g} s of {t:.4g} s")
    out = []
    n = s["half"] * period
    for v, end in zip(s["levels"], ends):
        late, early = mean(tt, i, end - n, end), mean(tt, i, end - 2 * n, end - n)
        gate = max(s["settled_A"], s["settled_pct"] / 100 * abs(late))
        if abs(late - early) > gate:
            raise Failed(f"I-V level {v} V has not settled: its current moves {1e6 * (late - early):+.3g} uA "
                         f"between its last two windows of {s['half']} periods (at most {1e6 * gate:.3g} uA)")
        out.append((v, 0.5 * (late + early)))
    return out


def sys_timing():
    """Phase edges of a pulse (s, from the pulse's start): PD and SHORT low at pd_off, cathodic c0-c1, anodic
    a0-a1 (the stimulator's timing from SYS['lead']), PD and SHORT high at s0."""
    tm = stim_timing(SYS["lead"])
    return dict(pd_off=STIM["pd_off"], **{k: tm[k] for k in ("c0", "c1", "a0", "a1")}, s0=tm["a1"] + SYS["short"])


def _sys_wave(start, *flips):
    """A 0/1 timing wave from level `start`, flipping at each of `flips` (s) with a STIM['edge'] long edge."""
    return _pwl(1, (0, start), *((t, 1 - start if k % 2 == 0 else start) for k, t in enumerate(flips)))


def system_point(corner, temp, iv, work, name="ind_sys", step=None):
    """Rail and stimulator figures of the system on the averaged source iv = [(V, A)] (cascade_iv): rail_min and
    rail_max over [first pulse - SYS['before'], end], t_rail_ms (the rail first at v_ready), code_error (the
    extreme, by magnitude with its sign, of the six deviations of every pulse against 5 uA x code: least and most
    current of each settled phase, each phase's charge over the width) and imbalance (the largest over the pulses
    of |Qc + Qa| / |Qc|, Qa up to 0.5 us before SHORT)."""
    s, tm = SYS, sys_timing()
    step = s["step"] if step is None else step
    pd = _sys_wave(1, *(p + tm[k] for p in s["pulses"] for k in ("pd_off", "s0")))
    pc = _sys_wave(0, *(p + tm[k] for p in s["pulses"] for k in ("c0", "c1")))
    pa = _sys_wave(0, *(p + tm[k] for p in s["pulses"] for k in ("a0", "a1")))
    table = " ".join(f"({v:.6g}, {i:.9g})" for v, i in iv)
    bits = ["rail" if (s["code"] >> k) & 1 else "0" for k in range(4)]
    deck = "\n".join([f"* independent system deck: {corner} {temp} C code {s['code']}",
                      libs(corner), f".include {STIM_CELL}", f".temp {temp}",
                      ".options method=gear reltol=1e-4",
                      f"GCAS 0 rail TABLE {{V(rail)}} = {table}",
                      f"CRES rail 0 {s['reservoir']}",
                      f"IIREF rail iref {STIM['iref']}",
                      f"XDUT rail 0 iref {' '.join(bits)} phc pha sh pd ela elb stimulator",
                      f"VWPD wpd 0 {pd}", f"VWPC wpc 0 {pc}", f"VWPA wpa 0 {pa}",
                      *(f"E{n.upper()} {n} 0 poly(2) rail 0 {wv} 0 0 0 0 0 1"
                        for n, wv in (("pd", "wpd"), ("sh", "wpd"), ("phc", "wpc"), ("pha", "wpa"))),
                      f"RSER ela mid {STIM['r_el']}", "VEL mid cap 0", f"CSER cap elb {STIM['c_el']}",
                      ".control", "set filetype=ascii",
                      f"tran {step:.6e} {s['stop']:.6e} 0 {step:.6e} uic",
                      f"write {name}.raw time v(rail) i(vel)", "quit", ".endc", ".end"]) + "\n"
    return system_figures(simulate(deck, work, name), iv[-1][0])


def system_figures(w, top):
    """The figures of system_point from its raw waveforms (time, v(rail), i(vel)); top: the highest I-V level."""
    s, tm = SYS, sys_timing()
    t, rail, i = w["time"], w["v(rail)"], w["i(vel)"]
    if t[-1] < s["stop"] * (1 - 1e-6):
        raise Failed(f"system transient stopped at {t[-1]:.4g} s of {s['stop']:.4g} s")
    if rail.max() > top:
        raise Failed(f"the rail reaches {rail.max():.4g} V, above the top I-V level {top} V")
    t_ready = first_crossing(t, rail, s["v_ready"])
    if t_ready is None:
        raise Failed(f"the rail never reaches {s['v_ready']} V (highest {rail.max():.4g} V)")
    rail_min, rail_max = extremes(t, rail, s["pulses"][0] - s["before"], t[-1])
    ideal = STIM["lsb"] * s["code"]
    devs, imb = [], []
    for p in s["pulses"]:
        mid = p + 0.5 * (tm["c1"] + tm["a0"])
        # the ammeter's current from ELA towards ELB: cathodic (pulled out of ELA) is negative
        qc = integral(t, i, p + tm["c0"] - 1e-6, mid)
        qa = integral(t, i, mid, p + tm["a1"] + 1e-6)
        qa_short = integral(t, i, mid, p + tm["s0"] - 0.5e-6)
        devs += phase_deviations(t, i, *(p + tm[k] for k in ("c0", "c1", "a0", "a1")), qc, qa, ideal)
        imb.append(100 * abs(qc + qa_short) / abs(qc))
    return dict(rail_min=rail_min, rail_max=rail_max, t_rail_ms=1e3 * t_ready, code_error=max(devs, key=abs),
                imbalance=max(imb), devs=devs, imbalances=imb)
