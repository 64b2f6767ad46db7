"""Results of the targeted corner decks (build/pts2.py run folders) from their logs, judged as the engine does."""
import glob, json, re, sys, os
out = []
for d in sys.argv[1:]:
    logs = sorted(glob.glob(f"{d}/pt*.log"))
    base = [l for l in logs if "_retry_" not in l]
    for l in base:
        m = re.match(r"pt\d+_(\w+?)_(\w+?)_([\d.]+)_(-?\d+)\.log", os.path.basename(l))
        corner = f"{m.group(1)}/{m.group(2)}/typ"; a = float(m.group(3)); t = float(m.group(4))
        retry = [x for x in logs if x.startswith(l[:-4] + "_retry_")]
        src = retry[0] if retry else l
        vals = {}
        for line in open(src, errors="replace"):
            if line.startswith("@@"):
                for kv in line.split()[2:]:
                    k, _, v = kv.partition("=")
                    try: vals[k] = float(v)
                    except ValueError: pass
        need = ("pce", "vout", "ripple", "t_startup", "aux", "iaux_uA", "mode", "dpce", "stress", "drift", "t_end", "t_stop")
        done = all(k in vals for k in need)
        err = ""
        if not done:
            err = "not finished / measurement missing"
        elif vals["vout"] < 0.01: err = "dead"
        elif vals["drift"] > 0.5: err = f"not settled {vals['drift']:.2f} %"
        elif vals["t_end"] < vals["t_stop"] * (1 - 1e-5): err = "aborted"
        if not done and not os.path.exists(src.replace(".log", ".sp")):
            continue
        out.append(dict(vals, bench="hybrid_pce", corner=corner, amplitude_V=a, temp=t, error=err, seed=None,
                        note="re-simulated" if retry else ""))
json.dump(out, open("build/corners_parsed.json", "w"), indent=1)
print(len(out), "points;", sum(1 for r in out if r["error"]), "not ok:", [(r["corner"], r["amplitude_V"], r["temp"], r["error"]) for r in out if r["error"]])
