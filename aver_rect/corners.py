"""Process corners of the SG13G2 libraries (MOS × CAP × RES sections) and the spec's temperatures."""
from dataclasses import dataclass

# library file and section prefix of each kind of corner
LIBRARIES = {"mos": ("cornerMOShv.lib", "mos"), "cap": ("cornerCAP.lib", "cap"), "res": ("cornerRES.lib", "res")}
SECTIONS = {"mos": ("tt", "ss", "ff", "sf", "fs"), "cap": ("typ", "bcs", "wcs"), "res": ("typ", "bcs", "wcs")}
TYPICAL_SECTION = {"mos": "tt", "cap": "typ", "res": "typ"}
TEMPS_C = (-40, 27, 125)


class CornerError(ValueError):
    """An unknown corner name: the message says which names the libraries have."""


@dataclass(frozen=True)
class Corner:
    """One MOS / CAP / RES section of each library; named 'mos/cap/res' (e.g. 'ss/wcs/typ')."""
    mos: str = "tt"
    cap: str = "typ"
    res: str = "typ"

    def __post_init__(self):
        for kind in LIBRARIES:
            if getattr(self, kind) not in SECTIONS[kind]:
                lib = LIBRARIES[kind][0]
                raise CornerError(f"unknown {kind.upper()} corner '{getattr(self, kind)}': {lib} has "
                                  f"{', '.join(SECTIONS[kind])}")

    @property
    def name(self):
        return f"{self.mos}/{self.cap}/{self.res}"

    @property
    def tag(self):
        """File-name form: tt_typ_typ."""
        return self.name.replace("/", "_")

    def libs(self, kinds=tuple(LIBRARIES), mismatch=False):
        """The .lib lines of this corner for the given kinds (Monte Carlo: the *_mismatch sections)."""
        out = []
        for kind in kinds:
            lib, prefix = LIBRARIES[kind]
            out.append(f".lib {lib} {prefix}_{getattr(self, kind)}{'_mismatch' if mismatch else ''}")
        return "\n".join(out)


TYPICAL = Corner()


def parse_corner(text):
    """'ss/wcs/bcs' (mos/cap/res), 'ss/wcs' (res typ) or 'ss' -> Corner; one clear error for a bad name."""
    parts = text.strip().split("/")
    if len(parts) > 3 or not all(parts):
        raise CornerError(f"corner '{text}': expected mos[/cap[/res]], e.g. ss/wcs/typ")
    return Corner(*parts)


def block_corners(kinds):
    """Every corner over the library kinds a block depends on; the others stay at their typical section."""
    out = [TYPICAL]
    for kind in kinds:
        out = [Corner(**{**c.__dict__, kind: s}) for c in out for s in SECTIONS[kind]]
    return tuple(sorted(set(out), key=lambda c: tuple(SECTIONS[k].index(getattr(c, k)) for k in LIBRARIES)))


def parse_corners(text, kinds, extremes=()):
    """'typical' | 'all' (every corner of the block's kinds) | 'extremes' (typical + the block's named
    extreme corners) | a list such as 'tt/typ,ss/wcs'."""
    if text == "typical":
        return [TYPICAL]
    if text == "all":
        return list(block_corners(kinds))
    if text == "extremes":
        return [TYPICAL] + list(extremes)
    return list(dict.fromkeys(parse_corner(n) for n in text.split(",") if n.strip()))
