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
    ideal = s["lsb"] * code
    c_least, c_most = extremes(t, -i, tm["c0"] + s["settle"], tm["c1"])
    a_least, a_most = extremes(t, i, tm["a0"] + s["settle"], tm["a1"])
    dev = dict(zip(("dev_c_least", "dev_c_most", "dev_a_least", "dev_a_most", "dev_qc", "dev_qa"),
                   (100 * (x / ideal - 1) for x in (c_least, c_most, a_least, a_most, -qc / s["width"],
                                                    qa / s["width"]))))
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
