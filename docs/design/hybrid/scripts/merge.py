import json, sys, glob
from aver_rect.spec import load_spec
spec = load_spec("spec/hybrid.yaml")
rows = []
for f in sys.argv[1:]:
    rows += [r for r in json.load(open(f)) if r.get("bench") == "hybrid_pce" and r.get("seed") is None]
# de-duplicate by (corner, amplitude, temp): later files win
pts = {}
for r in rows:
    pts[(r["corner"], r["amplitude_V"], r["temp"])] = r
print(f"{len(pts)} distinct points over {len({k[0] for k in pts})} corners; failed: "
      f"{[(k, v['error'][:60]) for k, v in pts.items() if v['error']]}")
for row in spec.spice_rows():
    c = row.condition
    sel = [r for (co, a, t), r in pts.items() if a in c.get("amplitude_V", [a]) and t in c.get("temps_C", [t])
           and (c.get("corners") == "all" or co == "tt/typ/typ")]
    ok = [r for r in sel if not r["error"]]
    if not ok:
        continue
    lo = "min" in row.limit
    w = (min if lo else max)(ok, key=lambda r: r[row.measure])
    val = w[row.measure]
    passed = row.passes(val) and len(ok) == len(sel)
    print(f"{row.id:13s} worst {val:9.4g} {row.unit:3s} at {w['corner']} {w['temp']:g} C A={w['amplitude_V']:g} V; "
          f"limit {row.limit}; {len(ok)}/{len(sel)} points ok, {len({r['corner'] for r in sel})} corners: {'PASS' if passed else 'FAIL'}")
a3 = sorted((r["aux"], r["iaux_uA"], r["corner"], r["temp"]) for (co, a, t), r in pts.items() if a == 3.0 and not r["error"])
print("aux at 3.0 V: lowest", a3[0], "highest", a3[-1], "n", len(a3))
