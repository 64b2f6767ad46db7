"""Markdown rows from kit runs: one line per corner x temperature x amplitude, every row's figure."""
import json, sys, glob
keys = [("pce", "{:.1f}"), ("vout", "{:.3f}"), ("dpce", "{:+.2f}"), ("ripple", "{:.0f}"), ("t_startup", "{:.2f}"),
        ("aux", "{:.2f}"), ("iaux_uA", "{:.1f}"), ("mode", "{:.2f}"), ("stress", "{:.2f}")]
print("| cell | corner | T (°C) | A (V) | PCE (%) | Vout (V) | dPCE (pt) | ripple (mV) | start-up (µs) | aux (%) | I_aux (µA) | mode | stress (V) |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
for label, pattern in zip(sys.argv[1::2], sys.argv[2::2]):
    pts = []
    for f in sorted(glob.glob(pattern + "/results.json")):
        pts += json.load(open(f))
    for p in sorted(pts, key=lambda p: (p["corner"], p["temp"], p["amplitude_V"])):
        cells = []
        for k, f in keys:
            v = p.get(k)
            cells.append(f.format(v) if isinstance(v, (int, float)) else "")
        err = " (failed: " + str(p["error"])[:60] + ")" if p.get("error") else ""
        print(f"| {label} | {p['corner']} | {p['temp']:g} | {p['amplitude_V']:g} | " + " | ".join(cells) + f" |{err}")
