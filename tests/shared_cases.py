"""The cases with known answers that lie beside the repository (`../shared/cases/c-<ID>/`).

CI runs every case an open or resolved fault names; a case that is missing is a failed test, never a skipped one
(a check that cannot run has not passed). AVER_SHARED_CASES points elsewhere when the folder is not beside the
repository."""
import os
from pathlib import Path

import pytest
import yaml

from aver_rect import ROOT

CASES = Path(os.environ.get("AVER_SHARED_CASES", ROOT.parent / "shared" / "cases"))


def case_dir(name):
    """The folder of case `name` (e.g. 'c-R1-pce-range'); fails the test when it is not there."""
    d = CASES / name
    if not (d / "README.md").is_file():
        pytest.fail(f"case {name} not found at {d} (the shared cases lie beside the repository, "
                    f"or set AVER_SHARED_CASES)")
    return d


def case_yaml(name, file):
    """One YAML file of a case, loaded."""
    return yaml.safe_load((case_dir(name) / file).read_text())


def stale_case_entries(unmet_path=None):
    """[message] of every `cases` entry of the unmet list whose answer is not the case's own any more: the case, its
    point or its figure gone, or the case's value changed since the entry was written (a corrected case makes the
    listed miss stale; the kit's figure is then held against the new value, not the copy in the list)."""
    from aver_rect.spec import UNMET, load_unmet
    out = []
    for c in load_unmet(unmet_path or UNMET)["cases"]:
        at = f"{c['case']} point {c['point']} {c['figure']}"
        pts = case_yaml(c["case"], "points.yaml")
        if not 0 <= c["point"] < len(pts) or c["figure"] not in pts[c["point"]]:
            out.append(f"{at}: no such answer in the case")
        elif pts[c["point"]][c["figure"]] != c["expected"]:
            out.append(f"{at}: listed against {c['expected']}, the case now gives {pts[c['point']][c['figure']]}")
    return out
