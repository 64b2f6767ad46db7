# aver-rect

    make all      # main job: hand analysis, every rectifier bench over all corners × temperatures, 300-run Monte Carlo,
                  # layout + DRC/LVS/ring sign-off, extracted re-run, datasheet (docs/datasheet_rectifier.md)
    make test     # tests: spec and freeze, short benches at typical + extreme corners, 30-run MC, layout sign-off,
                  # planted faults, Verilog-A model short comparison, stimulator short corners + 30-run MC

Both commands install what they need on a fresh machine: a venv in `.venv` from PyPI (jinja2, PyYAML,
sympy, mpmath, numpy, matplotlib, pytest; klayout, docopt and pandas only where the EDA image's
`/opt/eda/bin/python` is missing) and, where missing, ngspice, Magic and xschem from Debian. OpenVAF is served by neither PyPI nor Debian (PyPI has
only `openvaf-py`, bindings without the compiler); it comes with the chip machine image, and `make tools`
stops with a clear message where it is missing. They use the IHP SG13G2 open PDK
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
| `layout/` | one layout generator per block (`rectifier.py`, Magic Tcl), sign-off notes, committed small views (`views/rectifier.lef`, `views/rectifier.sym`) |
| `models/` | the Verilog-A model of the rectifier and its fitted parameters |
| `datasheet/` | the Jinja2 datasheet template; rendered into `docs/datasheet_rectifier.md` |
| `scripts/` | the runner benchmark |
| `tests/` | pytest |
| `build/` | everything generated (decks, logs, GDS, extraction): git-ignored |

## Conventions
- Input amplitude A is the peak of V(RFP) − V(RFN); each side is driven with A/2 in antiphase.
- Each corner is one ngspice process: it loads `cornerMOShv.lib mos_<c>` and `cornerCAP.lib cap_<c>` once and
  runs every (amplitude, temperature) point of that corner in its control loop (`option temp`, `alter`).
- Every deck runs beside a copy of the PDK's `.spiceinit` with `set num_threads=1` added, so parallel runs scale.
- A point whose simulation fails, whose measurement fails or whose Vout has not settled (drift > 0.5 %
  between the last two windows) is a FAIL with its deck and log path, never a number.

## Other targets
| target | what | time on 8 cores |
|---|---|---|
| `make datasheet` | rectifier: all benches × 15 corners × 3 temperatures with sweeps, device I-V, 300-run MC, layout, sign-off, extracted re-run → `docs/datasheet_rectifier.md`; stimulator: 15 corners × 3 temperatures × 2 supplies × codes 1–15, 300-run MC → `docs/datasheet_stimulator.md`; plots in `docs/img/` | ~22 min |
| `make yield` | 300-run fixed-seed Monte Carlo of both blocks (rectifier seeds 1000…1299, stimulator 2000…2299), yield with its 95 % Wilson interval, failing seeds and rows named | ~8 min |
| `make stim` | every stimulator spec row over all corners and temperatures | ~6 min |
| `make sim` | every spec row over all corners and temperatures, printed beside its limit and the brief's figure | ~2 min |
| `make hand` | regenerates `docs/hand_analysis.md` from the sympy model | 5 s |
| `make gds drc lvs ring checks area extract pex lef png` | one sign-off step each (`python -m aver_rect.layout <step> [--block B] [--gds FILE]`; `BLOCK=`, `GDS=` through make); `make layout` runs them all; see `layout/README.md` | 2 s–12 min (`pex` and `layout`: schematic, C-only and R+C re-simulation, 11.5 min on the shared machine) |
| `make faults` | planted faults (NMOS width/4, opened gate, VOUT–RFP short, poly spacing, ring removed, swapped pin labels, pin label on a floating pad, W changed in the layout only, narrowed VOUT strap, stale GDS), each caught by its own check | ~7 min (6.5 min inside `make test`, shared machine) |
| `make model` | Verilog-A model: transistor-level grid, deterministic fit, OpenVAF compile, comparison → `docs/model_rectifier.md` | ~12 min |
| `make benchmark` | runner speed (below) | ~15 min |

Monte Carlo uses the PDK's mismatch sections (`mos_tt_mismatch`, `cap_typ_mismatch`) at the typical
process; process spread is covered by the corners, because loading a `*_stat` and a `*_mismatch` section
together silently removes the variation (see the toolchain notes). Run k uses `setseed 1000+k` right before
`reset`; a test checks that the same seeds give the same numbers and that the runs do vary.

## Runner speed (`make benchmark`, measured 2026-12-16 on the 8-core chip machine, shared with other jobs)
| figure | value |
|---|---|
| full corner set | 15 corner decks (5 MOS × 3 CAP), 225 transient points (spec rows, 3 temperatures) |
| kit, `-j 8` | 116.8 s, 1.93 simulations/s |
| bare `ngspice -b` on the same rendered decks, 8 in parallel | 115.0 s: kit overhead +1.6 % |
| kit, `-j 1` | 430.1 s: `-j 8` is 3.68× faster |

The speed-up is bounded by the granularity (one deck per corner: 15 decks on 8 cores run in two waves,
at most 7.5×) and by the machine being shared during the run; `set num_threads=1` in the deck's
`.spiceinit` keeps parallel ngspice processes from fighting over OpenMP threads.

## Running by hand
    .venv/bin/python -m aver_rect rectifier                      # typical corner, all spec temperatures
    .venv/bin/python -m aver_rect rectifier --corners all -j 8    # 5 MOS × 3 CAP corners × 3 temperatures
    .venv/bin/python -m aver_rect rectifier --corners tt/typ,ss/wcs --temps 125 --sweeps
    .venv/bin/python -m aver_rect mc --runs 30                    # fixed-seed Monte Carlo
    .venv/bin/python -m aver_rect iv --corners all                # switch device I-V: R_on vs reverse current
    .venv/bin/python analysis/hand_analysis.py                    # regenerates docs/hand_analysis.md
    .venv/bin/python -m aver_rect.layout all                      # DRC, LVS, ring, area, C and R+C extraction + re-run, LEF, PNG
    .venv/bin/python -m aver_rect.layout lvs --gds other.gds      # sign off a GDS drawn elsewhere

Each run writes `build/runs/<timestamp>/` with every rendered deck, its log and `results.json`, so any
figure can be re-run by hand (`cd` there and `ngspice -b <deck>.sp`).

## Status
- Milestone 1 (spec tables, hand analysis, limits frozen): see `docs/hand_analysis.md`. One limit revised:
  rectifier ripple 100 mV → 300 mV over the full 1.0–3.0 V range, with the reason in `spec/rectifier.yaml`.
  One row added after the freeze (status `added`, no brief figure): device stress ≤ 3.3 V.
- Rectifier: every row passes over 15 corners × 3 temperatures, 300/300 Monte Carlo runs, DRC 0, LVS match,
  and the extracted netlist at tt/typ, ss/bcs, ff/bcs: `docs/datasheet_rectifier.md`.
