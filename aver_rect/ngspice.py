"""Run rendered decks through ngspice in batch, with the kit's .spiceinit, and read their results."""
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

PDK = "ihp-sg13g2"
RESULT_RE = re.compile(r"^@@ (\S+) (.*)$", re.M)


class SimError(RuntimeError):
    """The simulator could not be run at all (missing tool or PDK)."""


def pdk_env():
    """Environment for every tool call: PDK set explicitly (the machine default is sky130A)."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = PDK
    return env


def pdk_path(*parts):
    env = pdk_env()
    return Path(env["PDK_ROOT"]) / PDK / Path(*parts)


def write_spiceinit(run_dir):
    """Copy the PDK's .spiceinit beside the deck; one thread per ngspice so parallel runs scale."""
    src = pdk_path("libs.tech", "ngspice", ".spiceinit")
    if not src.is_file():
        raise SimError(f"PDK .spiceinit not found at {src}: is PDK_ROOT={pdk_env()['PDK_ROOT']} the PDK root "
                       f"holding {PDK}?")
    text = src.read_text() + "\n* aver-rect: parallel batches run one thread per ngspice\nset num_threads=1\n"
    # parallel decks share a run folder: replace atomically so no ngspice ever reads a half-written file
    tmp = Path(run_dir) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, Path(run_dir) / ".spiceinit")


def run_deck(deck_text, run_dir, name, timeout=900):
    """Write <name>.sp into run_dir, run ngspice in batch there, return (returncode, log_path).

    A timeout counts as a failed run (returncode None); nothing here turns a failure into a number.
    """
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH (the README's commands install it from Debian)")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text)
    try:
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=pdk_env(), stdout=fh,
                                stderr=subprocess.STDOUT, timeout=timeout, stdin=subprocess.DEVNULL).returncode
    except subprocess.TimeoutExpired:
        with open(log, "a") as fh:
            fh.write(f"\naver-rect: ngspice killed after {timeout} s\n")
        rc = None
    return rc, log


def parse_results(log_text):
    """Read the '@@ <point> key=value ...' lines that the bench templates echo.

    Returns {point_id: {key: float or None}}; a value ngspice could not compute (a failed
    measurement leaves 'key=' empty or unexpanded) comes back as None. Lines of one point merge.
    """
    out = {}
    for pid, rest in RESULT_RE.findall(log_text):
        vals = out.setdefault(pid, {})
        for tok in rest.split():
            k, _, v = tok.partition("=")
            try:
                vals[k] = float(v)
            except ValueError:
                vals[k] = None
    return out
