"""Run rendered decks through ngspice in batch, with the kit's .spiceinit, and read their results."""
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

PDK = "ihp-sg13g2"
RESULT_RE = re.compile(r"^@@ (\S+) (.*)$", re.M)
# the lines of an ngspice log that say why a simulation failed, in the order ngspice writes them
# (the kit's own result lines, "@@ ...", are not ngspice's words)
ERROR_RE = re.compile(r"^(?!@@).*(error|singular matrix|timestep too small|not a valid|unknown subckt|could not find|"
                      r"no such|fatal|aborted|killed after).*$", re.M | re.I)
# a netlist line ngspice skipped: the circuit simulated is not the one written, so no figure of it counts
IGNORED_RE = re.compile(r"^(?!@@).*\b(ignored|not a valid)\b.*$", re.M | re.I)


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
    killed = []

    def kill():
        killed.append(True)
        proc.kill()
    with open(log, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, env=pdk_env(), stdout=fh,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            # wait4: the exit status and the process's own rusage (its CPU time is the cost of the deck)
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    with open(log, "a") as fh:
        fh.write(f"\naver-rect: cpu {usage.ru_utime + usage.ru_stime:.3f} s\n")
        if killed:
            fh.write(f"aver-rect: ngspice killed after {timeout} s\n")
            rc = None
    return rc, log


def first_error(log_text):
    """ngspice's first line saying what went wrong (a missing model, a syntax error, a singular matrix,
    a too-small timestep), or '' when the log holds none."""
    m = ERROR_RE.search(log_text)
    return m.group(0).strip() if m else ""


def ignored_line(log_text):
    """ngspice's first complaint that it skipped part of the netlist, or ''."""
    m = IGNORED_RE.search(log_text)
    return m.group(0).strip() if m else ""


def cpu_seconds(log_text):
    """CPU time of the deck's ngspice process, as run_deck wrote it into the log (None if not recorded)."""
    m = re.search(r"^aver-rect: cpu ([\d.]+) s$", log_text, re.M)
    return float(m.group(1)) if m else None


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
