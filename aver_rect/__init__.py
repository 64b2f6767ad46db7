"""aver-rect: verification kit for the SG13G2 implant power front end."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
