"""A kit figure held against a reference measured apart from the kit's benches, and a fault planted in a copy of
the bench templates to show that such a comparison can fail. Used by tests/test_independent.py and
tests/test_hybrid.py."""
import shutil

import jinja2

from aver_rect import engine
from aver_rect.spec import BENCH_DIR
from signoff_shared import finished_if_started


def offset(kit, ref, kind):
    return kit - ref if kind == "abs" else 100 * (kit - ref) / abs(ref)


def unit(kind):
    return " %" if kind == "rel" else ""


def held(what, kit, ref, tol):
    """'' when the kit's figure is within tol of the reference, else one line saying by how much it is not.
    tol: ("abs", limit in the figure's unit) or ("rel", limit in %). A missing kit figure never holds."""
    kind, limit = tol
    if kit is None or ref is None:
        return f"{what}: kit {kit}, reference {ref}: no figure to compare"
    off = offset(kit, ref, kind)
    if abs(off) <= limit:
        return ""
    return f"{what}: kit {kit:.5g}, reference {ref:.5g}, off by {off:+.3g}{unit(kind)} " \
           f"(tolerance ±{limit:g}{unit(kind)})"


def misses(pairs):
    """[message] of every (what, kit, reference, tol) that does not hold; every comparison is printed (pytest -s)
    with its offset beside its tolerance."""
    out = []
    for what, kit, ref, (kind, limit) in pairs:
        m = held(what, kit, ref, (kind, limit))
        if kit is not None and ref is not None:
            print(f"{what:<52} kit {kit:10.5g}  reference {ref:10.5g}  off {offset(kit, ref, kind):+8.3g}"
                  f"{unit(kind) or '  '}  (±{limit:g}{unit(kind)})  {'FAIL' if m else 'ok'}")
        if m:
            out.append(m)
    return out


def plant(monkeypatch, tmp_path, file, old, new):
    """The named fault in a copy of the bench templates, which the engine renders from for the rest of the
    test. The text to replace must be in the template exactly once (a changed template fails here, loudly).
    A sign-off running in the background (tests/signoff_shared.py) renders through the same engine: it ends
    first, so that no planted template reaches it."""
    d = tmp_path / "benches"
    if not d.is_dir():
        finished_if_started()
        shutil.copytree(BENCH_DIR, d)
        monkeypatch.setattr(engine, "_env", jinja2.Environment(
            loader=jinja2.FileSystemLoader(str(d)), undefined=jinja2.StrictUndefined, keep_trailing_newline=True))
    f = d / file
    text = f.read_text()
    assert text.count(old) == 1, f"{file}: {old!r} found {text.count(old)} times, expected once"
    f.write_text(text.replace(old, new))
