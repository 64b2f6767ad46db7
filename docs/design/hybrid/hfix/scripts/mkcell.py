"""Flatten a variant's hybrid sub-cells into one study cell file; with --par add lumped layout parasitics
(values from the layout's C-only / R+C extraction, build/layout/hybrid/pex_c, pex_rc)."""
import sys, re
from pathlib import Path
ORDER = ["hybrid_bias", "hybrid_cmpn", "hybrid_cmpp", "hybrid_drvn", "hybrid_drvp", "hybrid_mode", "hybrid_pump", "hybrid_core"]
PAR = {
 "hybrid_core": """* lumped layout parasitics (R+C-like totals of the extraction)
CPDN1 DN1 VSS 6f
CPDN2 DN2 VSS 6f
CPEP1 EP1 VSS 6f
CPEP2 EP2 VSS 6f
CPGN1 GN1 VSS 53f
CPGN1Y GN1 Y 8f
CPGN1X GN1 X 4f
CPGN2 GN2 VSS 53f
CPGN2X GN2 X 8f
CPGN2Y GN2 Y 4f
CPGP1 GP1 VSS 53f
CPGP1Y GP1 Y 8f
CPGP1X GP1 X 4f
CPGP2 GP2 VSS 53f
CPGP2X GP2 X 8f
CPGP2Y GP2 Y 4f
CPX X VSS 260f
CPY Y VSS 260f
CPVO VOUT VSS 210f
CPVBN VBN VSS 35f
CPVBP VBP VA 55f
""",
 "hybrid_drvn": "CPN1 N1 VSS 15f\nCPN2 K VSS 16f\nCPN2B N2 VSS 16f\nCPOP OP VSS 8f\nCPON ON VSS 4f\nCPNG NG VSS 10f\nCPPS PS VSS 2f\nCPNS NS VSS 2f\n",
 "hybrid_drvp": "CPN1 N1 VSS 15f\nCPN2 K VSS 16f\nCPN2B N2 VSS 16f\nCPOP OP VSS 12f\nCPON ON VSS 4f\nCPPG PG VSS 10f\nCPPS PS VSS 2f\nCPNS NS VSS 2f\n",
 "hybrid_pump": "CPP1 P1 VSS 30f\nCPQ1 Q1 VSS 30f\nCPP2 P2 VSS 30f\nCPQ2 Q2 VSS 30f\n",
}
def main(vdir, out, par, scale=1.0, meter=False, gw=None, dn=None):
    stem = Path(out).stem
    text = [f"* study cell {stem}: sub-cells of {vdir}" + (f", lumped layout parasitics x{scale}" if par else ", no parasitics")]
    for name in ORDER:
        src = (Path(vdir) / f"{name}.spice").read_text().splitlines()
        body = []
        for l in src:
            if l.lower().startswith(".include"):
                continue
            if name == "hybrid_core":
                l = re.sub(r"^\.subckt hybrid_core", f".subckt {stem}_core", l, flags=re.I)
                l = re.sub(r"^\.ends hybrid_core", f".ends {stem}_core", l, flags=re.I)
            if par and name in PAR and l.lower().startswith(".ends"):
                nodes = {x for b in body for x in b.split()[1:4]}
                for c in PAR[name].splitlines():
                    if c.startswith("C") and c.split()[1] not in nodes:
                        continue
                    if c.startswith("C"):
                        t = c.split(); v = float(t[3][:-1]) * scale
                        if gw is not None and t[1] in ("GN1", "GN2", "GP1", "GP2"):
                            v *= gw / 65.0
                        if dn is not None and name in ("hybrid_drvn", "hybrid_drvp"):
                            v *= dn / 15.0
                        body.append(f"{t[0]} {t[1]} {t[2]} {v:g}f")
                    else:
                        body.append(c)
            if meter and name == "hybrid_core":
                t = l.split()
                if t and t[0][:3] in ("XCN", "XCP", "XDN", "XDP") or (t and t[0] in ("XBI", "XMO", "XPU")):
                    grp = {"XCN": "CMP", "XCP": "CMP", "XDN": "DRV", "XDP": "DRV"}.get(t[0][:3], t[0][1:])
                    l = " ".join(("VA_" + grp) if x == "VA" else x for x in t)
                if l.lower().startswith(".ends"):
                    body += [f"VM{g} VA VA_{g} 0" for g in ("CMP", "DRV", "BI", "MO", "PU")]
            body.append(l)
        text += body
    Path(out).write_text("\n".join(text) + "\n")
if __name__ == "__main__":
    a = sys.argv[1:]
    main(a[0], a[1], "--par" in a, float(next((x.split("=")[1] for x in a if x.startswith("--scale=")), 1.0)), "--meter" in a,
         next((float(x.split("=")[1]) for x in a if x.startswith("--gw=")), None),
         next((float(x.split("=")[1]) for x in a if x.startswith("--dn=")), None))
