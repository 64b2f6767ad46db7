"""Process corners of the SG13G2 libraries and the temperatures of the spec."""
from dataclasses import dataclass

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")      # cornerMOShv.lib sections mos_<name>
CAP_CORNERS = ("typ", "bcs", "wcs")               # cornerCAP.lib sections cap_<name>
TEMPS_C = (-40, 27, 125)


@dataclass(frozen=True)
class Corner:
    mos: str
    cap: str

    @property
    def name(self):
        return f"{self.mos}/{self.cap}"

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise ValueError(f"unknown MOS corner '{self.mos}': cornerMOShv.lib has {', '.join(MOS_CORNERS)}")
        if self.cap not in CAP_CORNERS:
            raise ValueError(f"unknown CAP corner '{self.cap}': cornerCAP.lib has {', '.join(CAP_CORNERS)}")


TYPICAL = Corner("tt", "typ")
ALL = tuple(Corner(m, c) for m in MOS_CORNERS for c in CAP_CORNERS)


def parse_corner(text):
    """'ss/wcs' or 'ss' (cap typ) -> Corner, with a clear error for an unknown name."""
    mos, _, cap = text.partition("/")
    return Corner(mos, cap or "typ")
