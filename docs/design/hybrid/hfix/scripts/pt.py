"""One-point study decks of a hybrid study cell (the kit bench's drive, load, timing, PCE / aux measures; the
plain cell omitted). usage: pt.py CELL corner:temp:amp ... [-j 4] [--waves]"""
import sys, os, re, subprocess, math, itertools
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
ROOT = Path(__file__).resolve().parents[5]
HERE = ROOT / "build" / "study"          # decks, logs and waves: generated, git-ignored
F = 13.56e6
def timing(amp):
    steps = 60 if amp < 1.75 else 200
    T = 1 / F; settle = max(5e-6, 4 * 20e3 * 40e-12)
    t0 = math.ceil(settle / T) * T; t1 = t0 + 10 * T
    return T / steps, t0, t1, t0 - 10 * T
def deck(cell, corner, temp, amp, waves):
    mos, cap, res = (corner.split("/") + ["typ", "typ"])[:3]
    stem = Path(cell).stem
    tstep, t0, t1, tp = timing(amp)
    w = (f"wrdata {stem}_{mos}{cap}{res}_{temp}_{amp}_w.txt v(VOUT) v(xdut.x) v(xdut.dn1) v(xdut.ep1) v(xdut.gn1) v(xdut.gp1) "
         f"v(xdut.xdn1.n1) v(xdut.xdp1.n1) v(xdut.vbn) v(xdut.vbp)") if waves else ""
    meters = ""
    if "VMCMP" in Path(cell).read_text():
        for g in ("CMP", "DRV", "BI", "MO", "PU"):
            meters += f"meas tran g_{g} avg i(v.xdut.vm{g.lower()}) from={t0} to={t1}\n"
        meters += 'echo "@@G cmp=$&g_CMP drv=$&g_DRV bias=$&g_BI mode=$&g_MO pump=$&g_PU"\n'
    return f"""* study point {stem} {corner} {temp} C A={amp}
.lib cornerMOShv.lib mos_{mos}
.lib cornerCAP.lib cap_{cap}
.lib cornerRES.lib res_{res}
.include {Path(cell).resolve()}
.option method=gear
XDUT RFP RFN VOUT 0 VA {stem}_core
VAUX VOUT VA 0
VP RFP 0 dc 0 sin(0 {amp/2} {F})
VN RFN 0 dc 0 sin(0 {-amp/2} {F})
RL VOUT 0 20k
.control
set noaskquit
option temp={temp}
tran {tstep} {t1} 0 {tstep} uic
let pin = -v(RFP)*i(VP) - v(RFN)*i(VN)
let pload = v(VOUT)*v(VOUT)/20k
meas tran m_ein integ pin from={t0} to={t1}
meas tran m_eload integ pload from={t0} to={t1}
meas tran m_vout avg v(VOUT) from={t0} to={t1}
meas tran m_vprev avg v(VOUT) from={tp} to={t0}
meas tran m_vmax max v(VOUT) from={t0} to={t1}
meas tran m_vmin min v(VOUT) from={t0} to={t1}
let m_v90 = 0.9*m_vout
meas tran m_tsu when v(VOUT)=$&m_v90 rise=1
let paux = v(VOUT)*i(VAUX)
meas tran m_eaux integ paux from={t0} to={t1}
meas tran m_iaux avg i(VAUX) from={t0} to={t1}
meas tran m_ena avg v(xdut.ena) from={t0} to={t1}
let m_pce = 100*m_eload/m_ein
let m_aux = 100*m_eaux/m_ein
let m_iaux_ua = 1e6*m_iaux
let m_ripple = 1000*(m_vmax-m_vmin)
let m_drift = 100*abs(m_vout-m_vprev)/m_vout
let m_tsu_us = 1e6*m_tsu
let m_mode = m_ena/m_vout
echo "@@ pce=$&m_pce vout=$&m_vout ripple=$&m_ripple tsu=$&m_tsu_us aux=$&m_aux iaux=$&m_iaux_ua mode=$&m_mode drift=$&m_drift"
{w}
{meters}
rusage time
quit
.endc
.end
"""
def run(cell, spec, waves):
    corner, temp, amp = spec.split(":")
    temp, amp = int(temp), float(amp)
    d = HERE / "runs"; d.mkdir(parents=True, exist_ok=True)
    name = f"{Path(cell).stem}_{corner.replace('/','')}_{temp}_{amp}".replace("-", "m")
    (d / f"{name}.sp").write_text(deck(cell, corner, temp, amp, waves))
    env = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2")
    if not (d / ".spiceinit").exists():
        # the PDK's .spiceinit with one thread per ngspice (parallel decks)
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (d / ".spiceinit").write_text(pdk.read_text() + "\nset num_threads=1\n")
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True, env=env)
    (d / f"{name}.log").write_text(p.stdout + p.stderr)
    m = re.search(r"@@ (.*)", p.stdout)
    cpu = re.search(r"(?:Total|Elapsed|CPU) time[^0-9]*([0-9.]+)", p.stdout)
    vals = dict(kv.split("=") for kv in m.group(1).split()) if m else {}
    g = re.search(r"@@G (.*)", p.stdout)
    if g: print(spec, {k: round(float(v)*1e6, 2) for k, v in (kv.split("=") for kv in g.group(1).split())}, flush=True)
    return spec, vals, cpu.group(1) if cpu else "?"
if __name__ == "__main__":
    a = sys.argv[1:]
    j = int(a[a.index("-j") + 1]) if "-j" in a else 4
    waves = "--waves" in a
    cell = a[0]
    specs = [x for x in a[1:] if ":" in x]
    with ThreadPoolExecutor(j) as ex:
        for spec, v, cpu in ex.map(lambda s: run(cell, s, waves), specs):
            f = lambda k, fmt: format(float(v[k]), fmt) if k in v and v[k] not in ("", "failed") else "FAIL"
            print(f"{Path(cell).stem:12s} {spec:22s} PCE {f('pce','6.2f')} Vout {f('vout','6.3f')} rip {f('ripple','6.1f')} "
                  f"tsu {f('tsu','5.2f')} aux {f('aux','5.2f')}% ({f('iaux','5.2f')} uA) mode {f('mode','4.2f')} drift {f('drift','5.2f')} cpu {cpu}", flush=True)
