"""Worst figure of each frozen row over kit runs (rows' amplitude conditions; failed points counted)."""
import json, sys, glob
rows = [("pce_typ", "pce", [1.5], "min", 50, "tt"), ("pce_corners", "pce", [1.0, 1.5, 2.0, 2.5, 3.0], "min", 40, None),
        ("pce_active", "pce", [2.0, 2.5, 3.0], "min", 60, None), ("pce_vs_plain", "dpce", [1.0, 1.5], "min", -2, None),
        ("vout", "vout", [1.5], "min", 1.0, None), ("ripple", "ripple", [1.0, 1.5, 2.0, 2.5, 3.0], "max", 150, None),
        ("startup", "t_startup", [1.0, 1.5, 2.0, 2.5, 3.0], "max", 20, None), ("aux_current", "aux", [3.0], "max", 12, None),
        ("stress", "stress", [1.0, 1.5, 2.0, 2.5, 3.0], "max", 3.3, None)]
pts = []
for pat in sys.argv[1:]:
    for f in glob.glob(pat + "/results.json"):
        pts += json.load(open(f))
print("| row | limit | worst | where | points (not settled or failed) |")
print("|---|---|---|---|---|")
for rid, key, amps, sense, lim, only in rows:
    sel = [p for p in pts if p["amplitude_V"] in amps and (only is None or p["corner"].startswith(only))]
    good = [p for p in sel if isinstance(p.get(key), (int, float)) and not p.get("error")]
    bad = len(sel) - len(good)
    if not good:
        continue
    w = (min if sense == "min" else max)(good, key=lambda p: p[key])
    ok = (w[key] >= lim) if sense == "min" else (w[key] <= lim)
    print(f"| {rid} | {'≥' if sense == 'min' else '≤'} {lim:g} | {w[key]:.3g} {'within' if ok else 'OUTSIDE'} | "
          f"{w['corner']} {w['temp']:g} °C, {w['amplitude_V']:g} V | {len(sel)} ({bad}) |")
