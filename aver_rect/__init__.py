"""aver-rect: verification kit for the SG13G2 implant power front end."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def rel(path):
    """A path as the repository sees it (reports and datasheets never carry a machine's absolute path)."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)
