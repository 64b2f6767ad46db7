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
