"""Hand analysis of the first milestone (sympy), written to docs/hand_analysis.md.

Every device figure used here is measured from the PDK's own models (analysis/device_params.sp.j2,
run through ngspice at the named corner); the cell sizes are read from cells/rectifier.spice.
For each brief row it states: confirmed, or (one row only, at milestone 1) revised with the engineering reason;
rows of ours beyond the brief are marked added.

Run:  .venv/bin/python analysis/hand_analysis.py          (rewrites docs/hand_analysis.md)
"""
import math
import sys
from pathlib import Path

import jinja2
import mpmath as mp
import sympy as sp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aver_rect import ROOT, BUILD  # noqa: E402
from aver_rect.cells import rectifier_sizes  # noqa: E402
from aver_rect.ngspice import run_deck, parse_results  # noqa: E402
from aver_rect.spec import load_spec  # noqa: E402

OUT = ROOT / "docs" / "hand_analysis.md"
RATING_V = 3.3                     # sg13_hv_* operating voltage
CMIM_DENSITY = 1.5e-15             # F/um^2: cornerCAP.lib cap_typ cap_carea
CMIM_PERIM = 40e-18                # F/um:  capacitors_mod.lib cmim_core CJSW
CAP_BCS, CAP_WCS = 0.9, 1.1        # cornerCAP.lib cap_bcs / cap_wcs scale cap_carea


# ---------------------------------------------------------------- device figures from the models
def device_figures(mos, temp, w=10.0, ln=0.45, lp=0.4):
    """Vt, K' = mu*Cox (A/V^2) and off current per um at Vds = 3 V, from the PDK models via ngspice."""
    tpl = jinja2.Template((ROOT / "analysis" / "device_params.sp.j2").read_text())
    deck = tpl.render(mos=mos, temp=temp, w=w, ln=ln, lp=lp, vlin=0.05, voff=3.0)
    rc, log = run_deck(deck, BUILD / "hand_analysis", f"device_{mos}_{temp}".replace("-", "m"))
    got = parse_results(Path(log).read_text())
    vals = {k: v for d in got.values() for k, v in d.items()}
    need = ("vtn", "vtp", "kn", "kp", "ioffn", "ioffp")
    if rc != 0 or any(vals.get(k) is None for k in need):
        raise RuntimeError(f"device figure extraction failed at {mos} {temp} C (exit {rc}): see {log}")
    return vals


# ---------------------------------------------------------------- the rectifier model (sympy)
A, Vo, th, Vt, bn, bp, RL, f, Cc = sp.symbols("A V_o theta V_t beta_n beta_p R_L f C_c", positive=True)
# Differential voltage across the bridge, after the coupling caps' charge drop (pair of Cc in series
# carries I_L*T/2 per half-cycle; on average half of that swing is lost from the peak).
A_eff = A - (Vo / RL) / (2 * f * Cc / 2) / 2
# The conducting pair (MP on one node, MN on the other) both see the same gate overdrive:
ov = Vo / 2 + A_eff / 2 * sp.cos(th) - Vt
g_pair = ov * bn * bp / (bn + bp)                      # series conductance of the two switches
i_pair = (A_eff * sp.cos(th) - Vo) * g_pair           # >0 forward (charges VOUT), <0 reverse
# The pair conducts while its overdrive is positive: |theta| < phi_r; forward while A_eff cos > Vo.
phi_r = sp.acos(sp.Max(-1, sp.Min(1, (2 * Vt - Vo) / A_eff)))
phi_f = sp.acos(sp.Min(1, Vo / A_eff))


def _num(expr, vals):
    return sp.lambdify((th, Vo), expr.subs(vals), "mpmath")


def solve_point(amp, fig, sizes, rl=20e3, freq=13.56e6, cc=40e-12, cl=40e-12):
    """Vout, PCE, conduction angles, peak current and ripple of the model at one amplitude."""
    vt = (fig["vtn"] + fig["vtp"]) / 2
    vals = {A: amp, Vt: vt, bn: fig["kn"] * sizes["wn"] / sizes["ln"], bp: fig["kp"] * sizes["wp"] / sizes["lp"],
            RL: rl, f: freq, Cc: cc}
    i_f, ae_f = _num(i_pair, vals), _num(A_eff, vals)
    pin_f = _num(A_eff * sp.cos(th) * i_pair, vals)
    phr, phf = _num(phi_r, vals), _num(phi_f, vals)

    def i_dc(v):
        return 2 / mp.pi * mp.quad(lambda t: i_f(t, v), [0, phr(0, v)])

    # the square-law pair only conducts once Vout/2 + A/2 > Vt; below that the model has no solution
    # (the real cell bootstraps through sub-threshold and body-diode current, which the bench shows)
    lo = max(1e-3, 2 * vt - amp + 1e-3)
    if i_dc(lo) - lo / rl <= 0:
        return None
    vout = mp.findroot(lambda v: i_dc(v) - v / rl, (lo, amp), solver="illinois")  # bracketed: no trivial root
    il = vout / rl
    p_in = 2 / mp.pi * mp.quad(lambda t: pin_f(t, vout), [0, phr(0, vout)])
    pf, pr = phf(0, vout), phr(0, vout)
    q_rev = mp.quad(lambda t: -i_f(t, vout), [pf, max(pf, pr)]) / (2 * mp.pi * freq)
    omega = 2 * mp.pi * freq
    ripple_ideal = il / (2 * freq * cl)
    ripple = (il * (mp.pi - 2 * pf) / omega + q_rev) / cl
    return dict(amp=amp, vout=float(vout), pce=float(vout * il / p_in * 100), phi_f=float(pf * 180 / mp.pi),
                phi_r=float(pr * 180 / mp.pi), i_peak=float(i_f(0, vout)), il=float(il),
                aeff=float(ae_f(0, vout)), ripple_ideal=float(ripple_ideal), ripple=float(ripple),
                q_rev=float(q_rev))


# ---------------------------------------------------------------- the hybrid's active switch (issue 12, item 3)
# Ideal comparator drive: each switch pair is fully on (|Vgs| = Vout) exactly while the bridge voltage
# A_eff cos(theta) exceeds Vout, so there is no reverse conduction; a turn-off delay t_d lets the pair conduct in
# reverse after theta = phi, while the bridge voltage falls below Vout at the rate A_eff*omega*sin(phi).
Va, phi, Rp, td, w_, Iaux = sp.symbols("V_out phi R_pair t_d omega I_aux", positive=True)
r_pair = 1 / (bn * (Va - sp.Symbol("V_tn"))) + 1 / (bp * (Va - sp.Symbol("V_tp")))
i_act = 2 / (sp.pi * Rp) * (A * sp.sin(phi) - Va * phi)                          # DC output current
p_act = 2 / (sp.pi * Rp) * (A**2 * (phi / 2 + sp.sin(2 * phi) / 4) - A * Va * sp.sin(phi))   # input power
q_rev = A * w_ * sp.sin(phi) * td**2 / (2 * Rp)                                  # reverse charge per turn-off
p_rev = 2 * f * q_rev * Va                                                        # two turn-offs per period
BUDGET = 0.12                                                                     # aux-current row: 12 % of P_in


_ACT = None


def _active_fns():
    """The active bridge's expressions as numeric functions (lambdified once)."""
    global _ACT
    if _ACT is None:
        vtn, vtp = sp.symbols("V_tn V_tp")
        args = (A, Va, phi, bn, bp, vtn, vtp, f, td)
        rp = r_pair
        _ACT = dict(r=sp.lambdify(args, rp, "math"),
                    i=sp.lambdify(args, i_act.subs(Rp, rp), "math"),
                    p=sp.lambdify(args, p_act.subs(Rp, rp), "math"),
                    q=sp.lambdify(args, q_rev.subs({Rp: rp, w_: 2 * sp.pi * f}), "math"))
    return _ACT


def _active_point(amp, fig, t_d=0.0, i_aux=0.0, rl=20e3, freq=13.56e6, cc=40e-12):
    """Vout, PCE, conduction window of the ideal active bridge at one amplitude, with a turn-off delay t_d (s)
    and an auxiliary current i_aux (A) drawn from VOUT; the auxiliary current and the reverse charge are loads.
    Vout is the highest root of the current balance (the pair's drive grows with Vout)."""
    fn = _active_fns()
    b_n, b_p = fig["kn"] * 6 / 0.45, fig["kp"] * 12 / 0.4

    def args(v):
        aeff = amp - (v / rl + i_aux) / (2 * freq * cc / 2) / 2
        return (aeff, v, math.acos(min(1.0, v / aeff)), b_n, b_p, fig["vtn"], fig["vtp"], freq, t_d), aeff

    def balance(v):
        a, _ = args(v)
        return fn["i"](*a) - 2 * freq * fn["q"](*a) - v / rl - i_aux
    lo = max(fig["vtn"], fig["vtp"]) + 0.02
    grid = [amp - k * 0.01 for k in range(1, int((amp - lo) / 0.01))]
    hi = next((v for v, v2 in zip(grid, grid[1:]) if balance(v) < 0 <= balance(v2)), None)
    if hi is None:
        return None
    v = float(mp.findroot(balance, (hi - 0.01, hi), solver="illinois"))
    a, aeff = args(v)
    pin = float(fn["p"](*a))
    prev = float(2 * freq * fn["q"](*a) * v)
    pl = float(v) ** 2 / rl
    ph = float(a[2])
    return dict(amp=amp, vout=float(v), phi=ph * 180 / math.pi, window_ns=2 * ph / (2 * math.pi * freq) * 1e9,
                r_pair=float(fn["r"](*a)), pce=100 * pl / (pin + prev), pin=pin + prev, aeff=float(aeff))


def active_switch(fig=None, delays_ns=(0.0, 2.0, 9.0)):
    """Item 3 of issue 12: conduction window, the delay each amplitude allows, the break-even amplitude between
    passive and active drive, and the driver current budget (tt 27 C device figures unless given)."""
    fig = fig or device_figures("tt", 27)
    sizes = rectifier_sizes()
    pts = []
    for amp in (1.0, 1.5, 2.0, 2.5, 3.0):
        act = _active_point(amp, fig)
        pas = solve_point(amp, fig, sizes)
        row = dict(amp=amp, passive=pas, active=act, td_max=None, budget_uA=None)
        if act:
            # the driver current budget: the aux row's 12 % of the input power, drawn at Vout
            row["budget_uA"] = BUDGET * act["pin"] / act["vout"] * 1e6
            row["budget_fC"] = row["budget_uA"] * 1e-6 / 13.56e6 / 4 * 1e15     # per switch per cycle
            # the longest turn-off delay that keeps PCE above the better of 60 % and the passive cell, with the
            # drive costing its whole budget
            target = max(60.0 if amp >= 2.0 else 0.0, pas["pce"] if pas else 0.0)
            i_b = row["budget_uA"] * 1e-6

            def pce_at(t):
                p = _active_point(amp, fig, t_d=t, i_aux=i_b)
                return p["pce"] if p else 0.0
            if pce_at(0.0) > target:
                hi = 0.5 / 13.56e6
                if pce_at(hi) > target:
                    row["td_max"] = hi * 1e9
                else:
                    row["td_max"] = float(mp.findroot(lambda t: pce_at(t * 1e-9) - target, (0.0, hi * 1e9),
                                                      solver="illinois"))
            else:
                row["td_max"] = 0.0
            row["delays"] = {d: _active_point(amp, fig, t_d=d * 1e-9, i_aux=i_b) for d in delays_ns}
        pts.append(row)

    passive = {}

    def gain(amp, d):
        if amp not in passive:
            passive[amp] = solve_point(amp, fig, sizes)
        act = _active_point(amp, fig, t_d=d * 1e-9, i_aux=0.0)
        if act is None or passive[amp] is None:
            return None
        act = _active_point(amp, fig, t_d=d * 1e-9, i_aux=BUDGET * act["pin"] / act["vout"])
        return act["pce"] - passive[amp]["pce"] if act else None
    breakeven = {}
    for d in delays_ns:
        # the active gain grows with amplitude (shorter window, more reverse charge in the passive cell):
        # bisect its sign change on 1.5-3.0 V to 10 mV
        lo, hi = 1.5, 3.0
        g_lo, g_hi = gain(lo, d), gain(hi, d)
        if g_hi is None or g_hi < 0:
            breakeven[d] = None
            continue
        if g_lo is not None and g_lo >= 0:
            breakeven[d] = lo
            continue
        while hi - lo > 0.01:
            mid = (lo + hi) / 2
            g = gain(mid, d)
            lo, hi = (mid, hi) if g is None or g < 0 else (lo, mid)
        breakeven[d] = hi
    return dict(points=pts, breakeven=breakeven, delays_ns=delays_ns, budget=BUDGET,
                i_act=sp.sstr(i_act), p_act=sp.sstr(p_act), q_rev=sp.sstr(q_rev), r_pair=sp.sstr(r_pair))


# ---------------------------------------------------------------- the hybrid's comparator and driver against layout C
# (issue 12 layout): delay of the active drive against the capacitance of its nodes and the current that charges
# them. The comparator output (D) is a high-impedance node slewed by a bias-sized current; every driver node is
# charged from VOUT once per edge. Values: tt 27 C device figures; RB from the rhigh value the kit measured
# (930 um: 3.0118 MOhm, res_typ 27 C); C_dev of D ~4 fF (junctions and the first inverter's gates, read from the
# PSP parameters' as/ad and Cox); wiring as the layout's C-only / R+C extraction gave.
RB_930 = 3.0118e6
N_SUB = 1.35                # sub-threshold slope factor of the HV devices (VBN vs I0 at tt 27 C)
C_DEV_D = 4e-15
UT = 0.02585


def _inv_trip(vout, fig, wn, ln, wp, lp):
    """Switching threshold of a CMOS inverter (square law)."""
    r = math.sqrt(fig["kn"] * wn / ln / (fig["kp"] * wp / lp))
    return (vout - fig["vtp"] + fig["vtn"] * r) / (1 + r)


def _isat(k, w, l, vov):
    return 0.5 * k * w / l * max(vov, 0.0) ** 2


CMP_CASES = {
    # name: (RB length um, k while the switch is on, k while off, bias scale, D wiring F, driver node wiring
    #        [N1, K/N2, second gate, OP+ON] F, gate wiring F, inv1 (wn, ln, wp, lp), output pull-down (w, l))
    "before, schematic": (930, 3, 3, 1, 0.0, [0, 0, 0, 0], 0.0, (0.6, 0.45, 0.4, 0.4), (1.0, 0.45)),
    "before, layout C": (930, 3, 3, 1, 6e-15, [15e-15, 16e-15, 0, 12e-15], 65e-15, (0.6, 0.45, 0.4, 0.4), (1.0, 0.45)),
    "candidate, layout C": (465, 8, 8, 2, 6e-15, [15e-15, 16e-15, 10e-15, 0], 65e-15, (1.2, 0.45, 0.8, 0.4), (2.0, 0.45)),
}


def comparator_timing(fig, cases=CMP_CASES, vouts=(1.45, 2.4), freq=13.56e6):
    """Turn-off delay of the NMOS switch's comparator + driver and the auxiliary current, per case and Vout:
    t_D = C_D * V_T / ((k_on - 1) * I0) (D from ~0 to the first inverter's trip V_T once X has crossed the trip),
    the early trip's lead n*Ut*ln(k_on) over the slope of X, the driver's stages C * VOUT/2 / I_sat, and the
    current: 4 comparators at k_on*I0 while their switch conducts (~1/4 of the period), 2*I0 of bias, every driver
    node and switch gate charged to VOUT once per period (4 drivers)."""
    rows = []
    for name, (rb_l, k_on, k_off, scale, c_wd, c_nodes, c_g, inv1, out_n) in cases.items():
        for vout in vouts:
            i0 = (vout - fig["vtp"] - 0.05) / (RB_930 * rb_l / 930)
            c_d = C_DEV_D * (1 + 0.5 * (scale - 1)) + c_wd
            vt = _inv_trip(vout, fig, *inv1)
            t_d = c_d * vt / ((k_on - 1) * i0)
            lead = N_SUB * UT * math.log(k_on) / 0.06e9        # X's slope at turn-off ~0.06 V/ns (bench, 2.0-3.0 V)
            i_n1 = _isat(fig["kn"], inv1[0], inv1[1], vout - fig["vtn"])
            i_out = _isat(fig["kn"], out_n[0], out_n[1], vout - fig["vtn"])
            t_drv = (c_nodes[0] + 3e-15) * vout / 2 / i_n1 + (c_nodes[1] + 8e-15) * vout / 2 / (3 * i_n1) \
                + (c_g + 22e-15) * vout / 2 / i_out
            q_nodes = sum(c_nodes) + 15e-15 + c_g + 22e-15
            i_aux = 4 * k_on * i0 * 0.25 + 2 * i0 + 4 * q_nodes * vout * freq
            rows.append(dict(case=name, vout=vout, i0=i0, c_d=c_d, vt=vt, t_d=t_d, lead=lead, t_drv=t_drv,
                             t_off=t_d + t_drv - lead, i_aux=i_aux, i_nodes=4 * q_nodes * vout * freq))
    return rows


# ---------------------------------------------------------------- the hybrid's passive hold at start-up (issue 12)
# Pump: each pumping node is a capacitive divider from X / Y: it swings C/(C + C_g + 2 C_pq) of X, C_pq its
# coupling to the antiphase node (Miller doubled), C_g the rest of its own C; a stage of the cross-coupled pump
# conducts at the start once the swing between its two nodes, 2 x that fraction x A/2, passes Vt(n).
# Candidate mode hold XPD (gate PEN, not in the cell) is a load on ENA that IAP must carry before ENA rises: D has
# to fall from ~VOUT/2 (inverter alone) to VOUT - Vsg(IAP at XPD's current), so M1 carries (Vsg / (VOUT/2)) times
# more current and the rising trip moves by n Ut ln(that) / r on VOUT.
PUMP_CG_F = 23e-15      # extracted (C-only, tt), each pumping node to fixed nets: wiring + devices
PUMP_CPQ_F = 11e-15     # extracted, P1-Q1 (P2-Q2: 7 fF)
PUMP_SWING_SCH = 0.77   # the node swing that starts the cell: the schematic's ~0.8, the 10 um cap drawn (0.77)


def cmim(w_um, l_um):
    return CMIM_DENSITY * w_um * l_um + CMIM_PERIM * 2 * (w_um + l_um)


def passive_hold(fig, amp=1.0, sides_um=(3.6, 6.0, 10.0), trip_v=1.3, vsg_iap=0.9, r_div=0.788, n_sub=1.5):
    ut = 8.617e-5 * (273.15 + 27)
    pump = []
    for a in sides_um:
        c = cmim(a, a)
        frac = c / (c + PUMP_CG_F + 2 * PUMP_CPQ_F)
        pump.append(dict(side_um=a, c_fF=c * 1e15, frac=frac, swing=2 * frac * amp / 2,
                         c_free_fF=c * (1 / PUMP_SWING_SCH - 1) * 1e15))
    ratio = vsg_iap / (trip_v / 2)
    return dict(pump=pump, vtn=fig["vtn"], trip_shift_mV=1e3 * n_sub * ut * math.log(ratio) / r_div, ratio=ratio,
                vsg_iap=vsg_iap, trip_v=trip_v)


# ---------------------------------------------------------------- report
def fmt(x, n=3):
    return f"{x:.{n}g}"


def main(out=OUT, spec_path=ROOT / "spec" / "rectifier.yaml"):
    spec = load_spec(spec_path)
    sizes = rectifier_sizes(ROOT / spec.cell)
    figs = {c: device_figures(*c) for c in [("tt", 27), ("ss", 125), ("ss", -40), ("ff", -40)]}
    tt = figs[("tt", 27)]
    L = []
    w = L.append
    w("# Hand analysis — first milestone (generated by analysis/hand_analysis.py; do not edit)\n")
    w("Convention: input amplitude A = peak of V(RFP) − V(RFN); each side is driven with A/2 in antiphase.\n")
    w(f"Cell sizes read from cells/rectifier.spice: NMOS {sizes['wn']:g}/{sizes['ln']:g} µm, "
      f"PMOS {sizes['wp']:g}/{sizes['lp']:g} µm, each cap {sizes['cm']:g} × cap_cmim {sizes['cw']:g}×{sizes['cl']:g} µm.\n")

    w("## Device figures from the PDK models\n")
    w("Measured by ngspice on the PDK's PSP models (cornerMOShv.lib, deck analysis/device_params.sp.j2, "
      "W = 10 µm, L = 0.45 / 0.4 µm): threshold = PSP `vth` at |Vgs| = 1 V, |Vds| = 50 mV; "
      "K' = µ·Cox from the linear region at 0.5 V overdrive; off current at Vgs = 0, |Vds| = 3 V.\n")
    w("| corner | T (°C) | Vtn (V) | \\|Vtp\\| (V) | K'n (µA/V²) | K'p (µA/V²) | Ioff n (A/µm) | Ioff p (A/µm) |")
    w("|---|---|---|---|---|---|---|---|")
    for (c, t), d in figs.items():
        w(f"| {c} | {t} | {d['vtn']:.3f} | {d['vtp']:.3f} | {d['kn']*1e6:.0f} | {d['kp']*1e6:.1f} | "
          f"{d['ioffn']:.2g} | {d['ioffp']:.2g} |")
    w("")

    # 1. doubler relation and PCE bound
    Vd, Ain = sp.symbols("V_drop A", positive=True)
    vout_rel = 2 * (Ain / 2) - Vd
    pce_bound = sp.simplify(vout_rel / (vout_rel + Vd))
    vd_pce50 = sp.solve(sp.Eq(pce_bound.subs(Ain, 1.5), sp.Rational(1, 2)), Vd)[0]
    vd_v1 = sp.solve(sp.Eq(vout_rel.subs(Ain, 1.5), 1), Vd)[0]
    w("## 1. Doubler relation and the PCE bound\n")
    w(f"Each coupled node swings ±A/2 around Vout/2, so the thesis's Vout = 2|V_RF| − V_drop becomes "
      f"Vout = {sp.sstr(vout_rel)}. The load current flows through the conducting switch pair, which drops "
      f"V_drop: P_in ≥ (Vout + V_drop)·I_L, hence PCE ≤ {sp.sstr(pce_bound)} = 1 − V_drop/A.\n")
    w(f"At A = 1.5 V: PCE ≥ 50 % needs V_drop ≤ {float(vd_pce50):.2f} V; Vout ≥ 1.0 V needs V_drop ≤ "
      f"{float(vd_v1):.2f} V, which by itself bounds PCE ≤ {float(pce_bound.subs({Ain: 1.5, Vd: vd_v1}))*100:.1f} %. "
      "The Vout row is the stricter one; both are reachable if the switches drop under 0.5 V.\n")

    # 2. on-resistance against reverse leakage vs W
    w("## 2. On-resistance against reverse leakage, as a function of W\n")
    w("Switch resistance at the gate drive the cross-coupling gives near the peak (|Vgs| ≈ Vout ≈ 1.1 V at "
      "A = 1.5 V), R_on = L / (K'·W·(Vgs − Vt)); reverse leakage of the off device I_off·W at |Vds| = 3 V "
      f"(tt, 27 °C). PMOS W = 2 × NMOS W, as in the cell.\n")
    Wsym = sp.symbols("W", positive=True)
    ron_n = sizes["ln"] / (tt["kn"] * Wsym * (1.1 - tt["vtn"]))
    ron_p = sizes["lp"] / (tt["kp"] * 2 * Wsym * (1.1 - tt["vtp"]))
    w("| Wn (µm) | Wp (µm) | R_on n (Ω) | R_on p (Ω) | pair (Ω) | I_rev n+p at 27 °C (pA) | at ss 125 °C (nA) |")
    w("|---|---|---|---|---|---|---|")
    hot = figs[("ss", 125)]
    for wn in (2, 4, 6, 8, 12):
        rn, rp = float(ron_n.subs(Wsym, wn)), float(ron_p.subs(Wsym, wn))
        w(f"| {wn} | {2*wn} | {rn:.0f} | {rp:.0f} | {rn+rp:.0f} | {(tt['ioffn']*wn+tt['ioffp']*2*wn)*1e12:.2f} | "
          f"{(hot['ioffn']*wn+hot['ioffp']*2*wn)*1e9:.3f} |")
    w("\nSub-threshold leakage is negligible (under 1 nA against ~60 µA of load current even at ss 125 °C). "
      "The reverse current that matters is conduction: after the peak, the cross-coupled pair stays on "
      "while its gate overdrive Vout/2 + (A/2)cos θ − Vt is positive, although the bridge voltage A cos θ "
      "has already fallen below Vout (section 3). Wider switches lower R_on and raise that reverse current.\n")

    # 3. conduction angle and model over W and amplitude
    w("## 3. Conduction angle, peak current and drop\n")
    w("Model (sympy, solved numerically with mpmath): bridge voltage A_eff cos θ, where A_eff = A − "
      "I_L/(2 f Cc) accounts for the coupling caps' charge drop; the conducting pair carries "
      "i(θ) = (A_eff cos θ − Vout)·g(θ), g = (Vout/2 + A_eff/2·cos θ − Vt)·βnβp/(βn+βp), while its "
      "overdrive is positive. Forward conduction lasts |θ| < φ_f = acos(Vout/A_eff); reverse conduction "
      "from φ_f to φ_r = acos((2Vt − Vout)/A_eff). Vout solves (1/π)∫ i dθ = Vout/R_L.\n")
    w(f"i(θ) = {sp.sstr(sp.simplify(i_pair))}\n")
    w("| A (V) | Vout (V) | PCE (%) | φ_f (°) | φ_r (°) | peak i (µA) | I_L (µA) | drop A−Vout (V) |")
    w("|---|---|---|---|---|---|---|---|")
    pts = {a: solve_point(a, tt, sizes) for a in (1.0, 1.5, 2.0, 2.5, 3.0)}
    for a, p in pts.items():
        if p is None:
            w(f"| {a:g} | no square-law solution (A/2 < Vt at start: sub-threshold start-up) | | | | | | |")
            continue
        w(f"| {a:g} | {p['vout']:.3f} | {p['pce']:.1f} | {p['phi_f']:.1f} | {p['phi_r']:.1f} | "
          f"{p['i_peak']*1e6:.0f} | {p['il']*1e6:.1f} | {a - p['vout']:.3f} |")
    w("\nSizing (tt 27 °C model, A = 1.5 V; and the slowest corner for Vout, A = 1.5 V):\n")
    w("| Wn/Wp (µm) | Vout tt (V) | PCE tt (%) | Vout ss −40 °C (V) | Vout ss 125 °C (V) | ripple at A = 3 V, ff −40 °C, C bcs (mV) |")
    w("|---|---|---|---|---|---|")
    for scale in (0.5, 1.0, 2.0):
        s2 = dict(sizes, wn=sizes["wn"] * scale, wp=sizes["wp"] * scale)
        p = solve_point(1.5, tt, s2)
        q1 = solve_point(1.5, figs[("ss", -40)], s2)
        q2 = solve_point(1.5, figs[("ss", 125)], s2)
        r = solve_point(3.0, figs[("ff", -40)], s2, cl=40e-12 * CAP_BCS, cc=40e-12 * CAP_BCS)
        mark = " (cell)" if scale == 1.0 else ""
        w(f"| {s2['wn']:g}/{s2['wp']:g}{mark} | {p['vout']:.3f} | {p['pce']:.1f} | {q1['vout']:.3f} | "
          f"{q2['vout']:.3f} | {r['ripple']*1e3:.0f} |")
    w("\nWider switches raise Vout at the slow corner and raise the ripple at the top of the range. The model "
      "ignores sub-threshold and body-diode conduction and so reads Vout low (compare the bench's tt figure in "
      "the datasheet); it sets the trend, the bench judges the margin. The cell takes the narrowest "
      "switches for which the bench keeps Vout ≥ 1.0 V at ss 125 °C, which fixes the reverse conduction "
      "at the top of the range (section 4). PMOS is twice the NMOS width to partly balance K'n/K'p ≈ "
      f"{tt['kn']/tt['kp']:.1f} within the layout's 3 µm finger pitch.\n")

    # 4. ripple over the range
    w("## 4. Ripple against the 40 pF storage cap over 1.0–3.0 V\n")
    w("Ideal full-wave droop ΔV = I_L/(2·f·C_L) = Vout/(2·f·C_L·R_L); with conduction angle and reverse "
      "conduction the cap supplies the load for (π − 2φ_f)/ω and also feeds the reverse charge Q_rev: "
      "ΔV = (I_L·(π − 2φ_f)/ω + Q_rev)/C_L.\n")
    w("| A (V) | Vout (V) | ideal ΔV, C typ (mV) | ideal ΔV at Vout = A, C bcs (mV) | model ΔV tt (mV) | model ΔV ff −40 °C, C bcs (mV) |")
    w("|---|---|---|---|---|---|")
    worst = {}
    for a in (1.0, 1.5, 2.0, 2.5, 3.0):
        p = pts[a]
        r = solve_point(a, figs[("ff", -40)], sizes, cl=40e-12 * CAP_BCS, cc=40e-12 * CAP_BCS)
        bound = a / (2 * 13.56e6 * 40e-12 * CAP_BCS * 20e3)
        if p is None or r is None:
            w(f"| {a:g} | — | — | {bound*1e3:.0f} | — | — |")
            continue
        worst[a] = r["ripple"]
        w(f"| {a:g} | {p['vout']:.3f} | {p['ripple_ideal']*1e3:.0f} | {bound*1e3:.0f} | {p['ripple']*1e3:.0f} | "
          f"{r['ripple']*1e3:.0f} |")
    v_at_100 = 0.1 * 2 * 13.56e6 * 40e-12 * 20e3
    w(f"\nThe brief's 100 mV holds only while Vout < {v_at_100:.2f} V (typ C). At A = 3.0 V even a lossless "
      f"bridge (Vout → A) gives {3.0/(2*13.56e6*40e-12*CAP_BCS*20e3)*1e3:.0f} mV with the bcs cap, and the "
      f"reverse conduction of section 3 adds to it: the model gives {worst[3.0]*1e3:.0f} mV at ff −40 °C with the "
      "bcs cap. The brief's own setup (40 pF, 20 kΩ) cannot meet 100 mV over the whole input range.\n")
    derived = math.ceil(max(worst.values()) * 1e3 / 50) * 50
    in_force = spec.row("ripple").limit.get("max")
    w(f"Revised ripple limit, from this model rounded up to 50 mV: **{derived} mV** over 1.0–3.0 V at every "
      f"corner (spec/rectifier.yaml holds {in_force:g} mV). The brief's 100 mV stays printed beside it.\n")
    if in_force != derived:
        raise SystemExit(f"spec/rectifier.yaml:{spec.row('ripple').line}: ripple limit {in_force} mV differs from "
                         f"the hand analysis' {derived} mV")

    # 5. cap area
    w("## 5. Capacitor area\n")
    plate = sizes["cw"] * sizes["cl"]
    c_plate = CMIM_DENSITY * plate + CMIM_PERIM * 2 * (sizes["cw"] + sizes["cl"])
    c_tot = c_plate * sizes["cm"]
    a_caps = 3 * sizes["cm"] * plate * 1e-6
    w(f"cap_cmim: {CMIM_DENSITY*1e15:g} fF/µm² + {CMIM_PERIM*1e18:g} aF/µm perimeter (capacitors_mod.lib, "
      f"cornerCAP.lib). One {sizes['cw']:g}×{sizes['cl']:g} µm plate = {c_plate*1e15:.1f} fF; "
      f"{sizes['cm']:g} plates = {c_tot*1e12:.2f} pF per cap. Three caps: {a_caps:.4f} mm² of plate; with the "
      f"plate pitch (plate + ~1.6 µm spacing) about {3*sizes['cm']*(sizes['cw']+1.6)*(sizes['cl']+1.6)*1e-6:.4f} mm², "
      "leaving room for the quad and routing under 0.15 mm².\n")

    # 6. device stress
    w("## 6. Device voltage stress at A = 3.0 V\n")
    p3 = pts[3.0]
    vgs_max = 3.0
    vds_max = p3["vout"] / 2 + 1.5
    w(f"Gate–source of the cross-coupled devices is the bridge voltage: |Vgs|max = |V_X − V_Y|max = A = {vgs_max:.1f} V. "
      f"Drain–source: the nodes swing Vout/2 ± A/2, so |Vds|max ≈ Vout/2 + A/2 = {vds_max:.2f} V (model Vout "
      f"{p3['vout']:.2f} V). Both under the {RATING_V} V rating with {RATING_V - max(vgs_max, vds_max):.2f} V margin; "
      "an amplitude above 3.3 V would overstress the gates. The transient bench measures the real peaks "
      "(runner issue).\n")

    # 7. stimulator
    w("## 7. Stimulator: mirror matching and headroom\n")
    avt_n, abeta_n = 0.007, 0.005    # sg13g2_moshv_mismatch.lib: delvto 7 mV·µm, factuo 0.5 %·µm (1 sigma)
    WL, Vov = sp.symbols("WL V_ov", positive=True)
    sig_unit = sp.sqrt((avt_n / sp.sqrt(WL) / Vov * 2) ** 2 + (abeta_n / sp.sqrt(WL)) ** 2)
    sig_pair = sp.sqrt(2) * sig_unit
    wl_acc = sp.nsolve(3 * sig_pair.subs(Vov, 0.3) - 0.05, WL, 10)
    wl_bal = sp.nsolve(3 * sig_pair.subs(Vov, 0.3) - 0.02, WL, 50)
    w("Pelgrom from the PDK's mismatch library (sg13g2_moshv_mismatch.lib: σ(Vt) = 7 mV/√(WL/µm²), "
      "σ(K')/K' = 0.5 %/√(WL/µm²) per device). Current error of a mirror pair at overdrive Vov: "
      f"σ(ΔI/I) = {sp.sstr(sig_pair)}.\n")
    w(f"- ±5 % per code at 3σ (LSB, the worst code): WL ≥ {float(wl_acc):.1f} µm² per unit at Vov = 0.3 V.")
    w(f"- 2 % charge imbalance at 3σ if the two phases used separate mirrors: WL ≥ {float(wl_bal):.0f} µm² "
      "per unit; steering one DAC current through both phases (H-bridge) removes mirror mismatch from the "
      "balance, leaving switch timing and charge injection.")
    i_max, r_e, c_e, t_ph = 75e-6, 1e3, 10e-9, 100e-6
    v_need = i_max * r_e + i_max * t_ph / c_e + 0.3 + 0.1
    t_max = (2.0 - 0.3 - 0.1 - i_max * r_e) * c_e / i_max
    w(f"- Headroom at full scale 75 µA, 100 µs phase into 1 kΩ + 10 nF: I·R = {i_max*r_e*1e3:.0f} mV, "
      f"I·t/C = {i_max*t_ph/c_e:.2f} V, plus ~0.3 V mirror saturation and ~0.1 V switch: {v_need:.2f} V < 2.0 V. "
      f"At 2.0 V the phase may last up to {t_max*1e6:.0f} µs at full scale.")
    w("- Quiescent ≤ 2 µA: met if the reference and mirrors are powered down between pulses (leakage only, "
      "section 2 figures give nA); a continuously running reference must stay under ~1.5 µA.\n")

    # 8. the hybrid's active switch (issue 12)
    hy = active_switch(tt)
    w("## 8. Hybrid rectifier: the active switch (issue 12)\n")
    w("Ideal comparator drive of both switch pairs: each pair is fully on (|Vgs| = Vout) exactly while the bridge "
      "voltage A_eff cos θ exceeds Vout, so it conducts over the window |θ| < φ = acos(Vout/A_eff) and never in "
      "reverse; a turn-off delay t_d lets it conduct in reverse after θ = φ while the bridge voltage falls below "
      "Vout at A_eff·ω·sin φ. The auxiliary current (bias, comparators, drivers, mode control) is a load on Vout.\n")
    w(f"- pair resistance R_pair = {hy['r_pair']} (switch sizes of the cell)")
    w(f"- output current I = {hy['i_act']}")
    w(f"- input power P_in = {hy['p_act']}")
    w(f"- reverse charge per turn-off Q_rev = {hy['q_rev']}, two per period, lost at Vout")
    w(f"- driver current budget: the aux-current row's {hy['budget']*100:g} % of P_in, drawn at Vout\n")
    w("| A (V) | passive model PCE (%) | active Vout (V) | active PCE, no delay, no aux (%) | conduction window (ns) | "
      "aux budget (µA) | budget per switch per cycle (fC) | longest turn-off delay (ns) |")
    w("|---|---|---|---|---|---|---|---|")
    for p in hy["points"]:
        a, pas = p["active"], p["passive"]
        if a is None:
            w(f"| {p['amp']:g} | {pas['pce']:.1f} | no start (|Vgs| below Vt) | | | | | |" if pas else
              f"| {p['amp']:g} | — | no start | | | | | |")
            continue
        w(f"| {p['amp']:g} | {pas['pce']:.1f} | {a['vout']:.3f} | {a['pce']:.1f} | {a['window_ns']:.1f} | "
          f"{p['budget_uA']:.1f} | {p['budget_fC']:.0f} | {p['td_max']:.1f} |" if pas else
          f"| {p['amp']:g} | — | {a['vout']:.3f} | {a['pce']:.1f} | {a['window_ns']:.1f} | {p['budget_uA']:.1f} | "
          f"{p['budget_fC']:.0f} | {p['td_max']:.1f} |")
    w("\nLongest turn-off delay: the delay at which the active PCE, with the drive costing its whole budget, falls "
      "to the better of the passive cell's PCE and (at 2.0 V and above) the 60 % row.\n")
    be = ", ".join(f"t_d = {d:g} ns: " + (f"A ≈ {v:.2f} V" if v is not None else "never") for d, v in hy["breakeven"].items())
    w(f"Break-even amplitude (active with its full aux budget = passive model): {be}. Below it the mode control "
      "must keep the passive cross-coupled drive; the cell's mode control trips on Vout (1.18–1.40 V rising over "
      "the corners, between the passive Vout at A = 1.5 and 2.0 V). The square-law passive model reads low "
      "(section 3): the real passive cell is better, so the break-even it gives is a lower bound; the bench's figures are in "
      "docs/datasheet_hybrid.md beside this table.\n")
    ph = passive_hold(tt)
    w("Passive hold at start-up (issue 12, extracted layout, A = 1.0 V): the pump's pumping node is a divider of X "
      f"against its own C ({PUMP_CG_F*1e15:.0f} fF drawn) and its antiphase partner ({PUMP_CPQ_F*1e15:.0f} fF, "
      "counted twice); a stage conducts at the start once the swing between its nodes, 2 x fraction x A/2, passes "
      f"Vt(n) = {ph['vtn']:.2f} V (tt 27 °C).\n")
    w(f"| pump cap | C (fF) | node swing / X | start swing at A = 1.0 V (V) | node C for a {PUMP_SWING_SCH:g} swing (fF) |")
    w("|---|---|---|---|---|")
    for q in ph["pump"]:
        w(f"| {q['side_um']:g} × {q['side_um']:g} µm | {q['c_fF']:.0f} | {q['frac']:.2f} | {q['swing']:.2f} | "
          f"{q['c_free_fF']:.0f} |")
    w("\nThe cell keeps 3.6 µm: its schematic node swing is ~0.8 of X; the drawn node needs its own C below the last "
      "column (~6 fF) to start as the schematic does. The pump's current grows with C: a cap big enough to start "
      "the extracted cell drives µA into the clamps, lost at 1.5 V or lifting VH towards the pass switches' 3.3 V "
      "(docs/design/hybrid/REPORT.md).")
    w(f"\nCandidate mode hold XPD (NMOS 0.3/40 µm, drain ENA, gate PEN; not in the cell while the drawn pump does not "
      f"run, docs/design/hybrid/REPORT.md): IAP must carry XPD's current before ENA rises, so D falls to VOUT − "
      f"{ph['vsg_iap']:g} V instead of VOUT/2 at the trip ({ph['trip_v']:g} V): M1 carries {ph['ratio']:.2f}× more, "
      f"the rising trip moves up by n·Ut·ln({ph['ratio']:.2f})/r ≈ {ph['trip_shift_mV']:.0f} mV (n = 1.5, r = 0.788); "
      "a lower bound: where PEN is high and IAP weak (ss, −40 °C) D falls further (the cell's DC ramp: "
      "docs/design/hybrid/REPORT.md).\n")

    w("### Comparator and driver against the layout's capacitance\n")
    w("The extracted layout put ~4-6 fF of wiring on each comparator output (D) and 15-65 fF on each driver node "
      "and switch gate. D is slewed by a bias-sized current, so its delay grows with that C: "
      "t_D = C_D·V_T/((k_on − 1)·I0), V_T the first inverter's trip (square law), I0 = (Vout − Vsg)/RB; the load "
      "ratio k_on moves the trip to X = −n·Ut·ln k_on, which leads the zero crossing by n·Ut·ln k_on over X's "
      "slope (~0.06 V/ns at turn-off, bench); each driver stage adds C·Vout/2/I_sat. Auxiliary current: 4 "
      "comparators at k_on·I0 while their switch conducts (~1/4 of the period), 2·I0 of bias, and every driver "
      "node and switch gate charged to Vout once per period.\n")
    w("| cell | Vout (V) | I0 (µA) | C_D (fF) | V_T (V) | t_D (ns) | trip lead (ns) | driver (ns) | "
      "turn-off after X = 0 (ns) | node charge (µA) | aux estimate (µA) |")
    w("|---|---|---|---|---|---|---|---|---|---|---|")
    for r in comparator_timing(tt):
        w(f"| {r['case']} | {r['vout']:.2f} | {r['i0']*1e6:.2f} | {r['c_d']*1e15:.0f} | {r['vt']:.2f} | "
          f"{r['t_d']*1e9:.1f} | {r['lead']*1e9:.1f} | {r['t_drv']*1e9:.1f} | {r['t_off']*1e9:.1f} | "
          f"{r['i_nodes']*1e6:.1f} | {r['i_aux']*1e6:.1f} |")
    w("\nThe layout's ~6 fF on D with 2·I0 of slew makes the turn-off several ns late (row 'before, layout C'; "
      "bench with lumped layout C: 7.8 ns at 3.0 V tt, and a collapse to Vout 1.18 V at 2.0 V). The candidate "
      "(docs/design/hybrid/hfix/) raises the slew to 7·I0 with RB halved, which also moves the trip ~75 mV early, "
      "and drives the switch through a NAND / NOR pair without the series enables. The node-charge column is the "
      "floor of any drive that charges these nodes from VOUT: at Vout 2.4 V (A = 3.0 V, P_in ~0.4 mW) the switch "
      "gates with 65 fF of wiring each already take ~7 % of the input power, the drivers' wired nodes ~4 % more, "
      "so the 12 % auxiliary row leaves ~1 % for bias, comparators, mode control and pump: the wiring of the gates "
      "and driver nodes has to shrink in the layout (docs/design/hybrid/REPORT.md).\n")

    # verdicts
    w("## Row by row\n")
    w("| block | row | brief | limit in force | verdict |")
    w("|---|---|---|---|---|")
    for path in ("spec/rectifier.yaml", "spec/stimulator.yaml"):
        s = load_spec(ROOT / path)
        for r in s.rows:
            lim = lambda d: " … ".join(f"{k} {v:g}" for k, v in d.items()) + f" {r.unit}" if d else "—"
            verdict = {"confirmed": "confirmed", "revised": f"**revised** (the one revision): {r.reason}",
                       "added": f"added (a row of ours, not a limit of the requirement): {r.reason}"}[r.status]
            w(f"| {s.block} | {r.id} | {lim(r.brief)} | {lim(r.limit)} | {verdict} |")
    w("")
    Path(out).write_text("\n".join(L) + "\n")
    print(f"wrote {out}")
    return spec


def cli(argv=None):
    """Command line: one clear line (file, row, what was expected) for bad input, never a traceback."""
    import argparse
    from aver_rect.ngspice import SimError
    from aver_rect.spec import SpecError
    ap = argparse.ArgumentParser(prog="analysis/hand_analysis.py", description=__doc__.split("\n")[0])
    ap.add_argument("--spec", default=str(ROOT / "spec" / "rectifier.yaml"), help="the rectifier's spec table")
    ap.add_argument("--out", default=str(OUT), help="report to write (default docs/hand_analysis.md)")
    a = ap.parse_args(argv)
    try:
        main(Path(a.out), Path(a.spec))
    except (SpecError, SimError, ValueError, FileNotFoundError) as e:
        print(f"hand_analysis: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(cli())
