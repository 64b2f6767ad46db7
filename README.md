# aver-rect

    make all      # main job: hand analysis, rectifier benches over all corners × temperatures, layout + DRC/LVS sign-off
    make test     # tests: spec loader and freeze, short benches with real ngspice, layout checks

Both commands install what they need on a fresh machine: a venv in `.venv` from PyPI (jinja2, PyYAML,
sympy, mpmath, pytest) and, where missing, ngspice and Magic from Debian. They use the IHP SG13G2 open PDK
at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) and set `PDK=ihp-sg13g2` themselves — the machine
default is sky130A. `.ci/run` runs `make test`.

aver-rect is a verification kit that proves an implant power front end on SG13G2 (3.3 V devices,
−40…125 °C, 1.0–3.0 V coil input): first a differential-drive cross-coupled CMOS rectifier at 13.56 MHz,
then a biphasic current stimulator.

## Layout of the repository
| folder | what |
|---|---|
| `spec/` | one YAML table per block (`rectifier.yaml`, `stimulator.yaml`); `frozen.yaml` is the milestone-1 freeze |
| `cells/` | our netlists, one subcircuit per file (`rectifier.spice`) |
| `benches/` | one Jinja2 SPICE template per bench (`rectifier_pce.sp.j2`) |
| `analysis/` | the sympy hand analysis and its model-extraction deck; writes `docs/hand_analysis.md` |
| `aver_rect/` | the Python kit: spec loader, deck rendering and ngspice runs, checks against the spec, layout flow |
| `layout/` | layout notes and committed small views (`views/rectifier.lef`) |
| `tests/` | pytest |
| `build/` | everything generated (decks, logs, GDS, extraction): git-ignored |

## Conventions
- Input amplitude A is the peak of V(RFP) − V(RFN); each side is driven with A/2 in antiphase.
- Each corner is one ngspice process: it loads `cornerMOShv.lib mos_<c>` and `cornerCAP.lib cap_<c>` once and
  runs every (amplitude, temperature) point of that corner in its control loop (`option temp`, `alter`).
- Every deck runs beside a copy of the PDK's `.spiceinit` with `set num_threads=1` added, so parallel runs scale.
- A point whose simulation fails, whose measurement fails or whose Vout has not settled (drift > 0.5 %
  between the last two windows) is a FAIL with its deck and log path, never a number.

## Running by hand
    .venv/bin/python -m aver_rect rectifier                      # typical corner, all spec temperatures
    .venv/bin/python -m aver_rect rectifier --corners all -j 8    # 5 MOS × 3 CAP corners × 3 temperatures
    .venv/bin/python -m aver_rect rectifier --corners tt/typ,ss/wcs --temps 125
    .venv/bin/python analysis/hand_analysis.py                    # regenerates docs/hand_analysis.md
    .venv/bin/python -m aver_rect.layout all                      # GDS, DRC, LVS, ring check, area, PEX, PNG

Each run writes `build/runs/<timestamp>/` with every rendered deck, its log and `results.json`, so any
figure can be re-run by hand (`cd` there and `ngspice -b <deck>.sp`).

## Status
- Milestone 1 (spec tables, hand analysis, limits frozen): see `docs/hand_analysis.md`. One limit revised:
  rectifier ripple 100 mV → 300 mV over the full 1.0–3.0 V range, with the reason in `spec/rectifier.yaml`.
