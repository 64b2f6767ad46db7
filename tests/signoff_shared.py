"""One good build and one sign-off per test session, shared by tests/test_layout.py, tests/test_faults.py and
tests/test_independent.py.

The good sign-off (DRC, LVS, ring, block checks, area, extraction, re-simulation of schematic / C / R+C) and
the planted faults start together on first use; aver_rect.magic.SLOTS keeps the tool processes to 4."""
import functools
from concurrent.futures import ThreadPoolExecutor

from aver_rect import faults as F
from aver_rect import layout as L

_EX = ThreadPoolExecutor(2)


@functools.lru_cache(None)
def good_build():
    """A fresh build of the block's own GDS (whatever was there before)."""
    return L.build(L.load_block("rectifier"))


@functools.lru_cache(None)
def _started():
    good_build()
    return (_EX.submit(L.signoff, "rectifier", None, None, True, print),
            _EX.submit(F.run, F.OUT / "pytest", 4, print, None, False))


def good_signoff():
    return _started()[0].result()


def fault_checks():
    return _started()[1].result()


def finished_if_started():
    """Wait for the sign-off and the faults when a test has started them: they render benches through the same
    engine in their own threads, so a test that plants a fault in the engine's templates lets them end first."""
    if _started.cache_info().currsize:
        good_signoff()
        fault_checks()
