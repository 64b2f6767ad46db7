* hybrid_pump - gate-boost supply of the passive-mode NMOS pass switches (issue 12 hybrid rectifier)
* Pins: X Y     the rectifier's coupled RF nodes (drive of the pump's small caps)
*       VOUT    rectified output (reference of stage 1)
*       VSS     ground
*       ENA     mode request from hybrid_mode (0 = passive)
*       EN2     active-drive enable from hybrid_bias (rises after ENA once the bias has settled)
*       PEN     gate of the NMOS pass switches: VH in passive mode, VOUT between ENA and EN2, 0 in active mode
* Two stacked cross-coupled stages (same topology as the main bridge, ~15 fF caps) lift VH towards
* VOUT + 2A.  VH is clamped two ways:
*   relative: NMOS diode + PMOS diode to VOUT (~1.0-1.4 V above VOUT; the NMOS diode has the body
*             effect of the pass switches, so the boost tracks what they need);
*   absolute: three PMOS diodes to VSS (~2.5 / 2.2 / 1.5 V at -40 / 27 / 125 C), which bounds the pass
*             switches' gate stress (PEN - V(Y), Y swings below 0 V during fast start-ups at high A).
* ENA high: KG (VH-domain inverter) turns the kill switch on, VH collapses to VOUT, and XH* tie each stage's
* pumping nodes (P1 Q1 P2 Q2) to VOUT: the stages stop pumping. Without XH* the stages kept swinging in active
* mode and their NMOS drains reached 3.32 V to the substrate at 3.0 V input, tt 27 C (stress row); shorting
* P-Q pairs instead let the common mode of X+Y lift them to 3.6 V. KG = VH in passive mode holds XH* off.
* EN2 high: PEN = 0.
.subckt hybrid_pump X Y VOUT VSS ENA EN2 PEN
* stage 1 (reference VOUT, output V1)
XC1P X P1 cap_cmim w=3.6u l=3.6u m=1
XC1Q Y Q1 cap_cmim w=3.6u l=3.6u m=1
XN1P P1 Q1 VOUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XN1Q Q1 P1 VOUT VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1P P1 Q1 V1 V1 sg13_hv_pmos w=0.5u l=0.4u ng=1
XP1Q Q1 P1 V1 V1 sg13_hv_pmos w=0.5u l=0.4u ng=1
* stage 2 (reference V1, output VH)
XC2P X P2 cap_cmim w=3.6u l=3.6u m=1
XC2Q Y Q2 cap_cmim w=3.6u l=3.6u m=1
XN2P P2 Q2 V1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XN2Q Q2 P2 V1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XP2P P2 Q2 VH VH sg13_hv_pmos w=0.5u l=0.4u ng=1
XP2Q Q2 P2 VH VH sg13_hv_pmos w=0.5u l=0.4u ng=1
* relative clamp VH <= VOUT + Vgs(n, body) + Vsg(p)
XCL1 VH VH CM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCL2 CM VOUT VOUT CM sg13_hv_pmos w=2u l=0.4u ng=1
* absolute clamp VH <= 3 Vsg(p)
XCA1 VH CA1 CA1 VH sg13_hv_pmos w=0.5u l=1u ng=1
XCA2 CA1 CA2 CA2 CA1 sg13_hv_pmos w=0.5u l=1u ng=1
XCA3 CA2 CA2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
* kill: KG = VH-domain inverter of ENA (weak pull-up), kill PMOS ties VH to VOUT in active mode
XKGP KG ENA VH VH sg13_hv_pmos w=0.3u l=2u ng=1
XKGN KG ENA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XKIL VOUT KG VH VH sg13_hv_pmos w=1u l=0.4u ng=1
* active mode: both stages' pumping nodes held at VOUT (gate KG = 0 in active mode, VH in passive mode)
XHP1 P1 KG VOUT VH sg13_hv_pmos w=0.5u l=0.4u ng=1
XHQ1 Q1 KG VOUT VH sg13_hv_pmos w=0.5u l=0.4u ng=1
XHP2 P2 KG VOUT VH sg13_hv_pmos w=0.5u l=0.4u ng=1
XHQ2 Q2 KG VOUT VH sg13_hv_pmos w=0.5u l=0.4u ng=1
* PEN: VH through a PMOS while EN2 is low, 0 when EN2 is high
XPEP PEN EN2 VH VH sg13_hv_pmos w=1u l=0.4u ng=1
XPEN PEN EN2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends hybrid_pump
