"""Targeted corner points of the hybrid bench (the kit's engine and bench, one point per deck); results to JSON."""
import sys, json
from aver_rect import engine
from aver_rect.corners import parse_corner
jobs, out = int(sys.argv[1]), sys.argv[2]
specs = sys.argv[3:]
b = engine.load_block("hybrid")
run_dir = engine.new_run_dir(None, "hybrid", "corners")
tasks = []
for k, s in enumerate(specs):
    c, a, t = s.split(":")
    p = engine.make_point(b, "hybrid_pce", dict(amplitude_V=float(a), temp=float(t)))
    tasks.append((s, engine.run_deck_points, (b, "hybrid_pce", parse_corner(c), [p], run_dir, b.cell, f"pt{k}_" + s.replace("/", "_").replace(":", "_"))))
res = engine.run_parallel(tasks, jobs)
engine.write_tables(res, run_dir / "results")
json.dump([r.row() for r in res], open(out, "w"), indent=1)
print("run folder", run_dir)
