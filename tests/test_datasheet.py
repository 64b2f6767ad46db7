"""The datasheet module: one renderer for every block; a re-run with the same figures leaves the committed
files as they were (no run path, run time or machine path in them; PNGs byte-identical)."""
import re

import pytest

from aver_rect import datasheet
from aver_rect.corners import TYPICAL


@pytest.mark.parametrize("block", ["stimulator", "rectifier"])
def test_datasheet_renders_twice_the_same(block, tmp_path, monkeypatch):
    """Simulate once (typical corner, 3 Monte Carlo runs), render twice: the second build replays the first's
    simulations (they repeat exactly: tests/test_rectifier_bench.py) and must give the same bytes."""
    from aver_rect import engine
    cache = {}

    def replay(name):
        real = getattr(engine, name)

        def fn(*a, **kw):
            if name not in cache:
                cache[name] = real(*a, **kw)
            return cache[name]
        return fn
    monkeypatch.setattr(engine, "run", replay("run"))
    monkeypatch.setattr(engine, "run_mc", replay("run_mc"))
    texts, pngs = [], []
    for k in range(2):
        img = tmp_path / f"img{k}"
        monkeypatch.setattr(datasheet, "IMG", img)
        out = tmp_path / f"ds{k}.md"
        ctx = datasheet.build(block, n_runs=3, corners=[TYPICAL], signoff=False, out=out, progress=lambda s: None)
        texts.append(out.read_text())
        pngs.append({p.name: p.read_bytes() for p in sorted(img.glob("*.png"))})
        assert ctx["run"].results and all(r.ok for r in ctx["run"].results)
    assert texts[0] == texts[1]
    assert pngs[0] == pngs[1] and len(pngs[0]) >= 3
    text = texts[0]
    assert not re.search(r"/work/|/tmp/|/root/|/home/|build/runs|\d\d:\d\d:\d\d", text)
    # every row of the spec is in the rows table, each figure beside its limit and the brief's figure
    from aver_rect.engine import load_block
    for row in load_block(block).spec.figures():
        assert re.search(rf"^\| {row.id} \|", text, re.M), row.id
    assert "| row | figure | condition | worst at | measured | limit | brief | margin | points | verdict |" in text
    assert "Monte Carlo yield" in text and "Wilson" in text
