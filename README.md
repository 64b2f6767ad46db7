# aver-rect

    make all      # main job: hand analysis, every block's benches over all corners × temperatures, 300-run Monte
                  # Carlo, layout + DRC/LVS/ring sign-off, extracted re-run, datasheets (docs/datasheet_<block>.md)
    make test     # tests: spec and freeze, bad input, short benches at typical + extreme corners, 30-run MC,
                  # layout sign-off and planted faults, Verilog-A model short comparison, datasheet re-render

Both commands install what they need on a fresh machine: a venv in `.venv` from PyPI (jinja2, PyYAML,
sympy, mpmath, numpy, matplotlib, pytest; klayout, docopt and pandas only where the EDA image's
`/opt/eda/bin/python` is missing) and, each checked on its own by `make tools`, ngspice, xschem, Netgen
(`netgen-lvs`) and KLayout from Debian where missing. Magic and OpenVAF are served by neither Debian 13 nor PyPI
(Debian 13 has no `magic` package; PyPI has only `openvaf-py`, bindings without the compiler): they come with the
chip machine image, and `make tools` names the one it cannot find. They use the IHP SG13G2 open PDK at
`$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) and set `PDK=ihp-sg13g2` themselves — the machine default
is sky130A. `.ci/run` runs `make test`.

aver-rect is a verification kit that proves an implant power front end on SG13G2 (3.3 V devices,
−40…125 °C, 1.0–3.0 V coil input): a differential-drive cross-coupled CMOS rectifier at 13.56 MHz and a biphasic
current stimulator, then the phase-2 blocks.

## Layout of the repository
| folder | what |
|---|---|
| `spec/` | one YAML table per block — the list of blocks (`rectifier.yaml`, `stimulator.yaml`, `cascade.yaml`, `hybrid.yaml`); `frozen.yaml` is the freeze (limits, conditions, corners, measures, checks, Monte Carlo, setup); `unmet.yaml` is the one list of what is not met yet |
| `cells/` | our netlists, one subcircuit per file |
| `benches/` | one Jinja2 SPICE template per bench; `_kit.j2` holds the shared control loop (corner and Monte Carlo decks) |
| `aver_rect/` | the Python kit: spec loader, engine (points, decks, ngspice, retry, judging, Monte Carlo), datasheet, layout flow, CLI |
| `aver_rect/blocks/` | each block's one small module: what is truly its own (timing of a point, sweeps, design checks, plots) |
| `analysis/` | the sympy hand analysis and its model-extraction deck; writes `docs/hand_analysis.md` |
| `layout/` | one layout generator per block (`rectifier.py`, `cascade.py`; Magic Tcl), sign-off notes, committed small views (`views/<block>.lef`, `views/rectifier.sym`) |
| `models/` | the Verilog-A model of the rectifier and its fitted parameters |
| `datasheet/` | one Jinja2 datasheet template per block; `_shared.md.j2` holds the pieces every datasheet shares |
| `scripts/` | the runner benchmark |
| `docs/` | generated datasheets and reports; `design/` holds circuit studies of blocks not yet in the kit |
| `tests/` | pytest |
| `build/` | everything generated (decks, logs, GDS, extraction, run folders): git-ignored |

## A new block: what a designer adds
Nothing in the engine, the runner, the Monte Carlo or the datasheet module changes; a block is data:
1. `spec/<block>.yaml`: its rows (the brief's table: brief figure, limit, status, condition, bench, measure), its
   `pins` (the cell's ports in the order every bench, view and the extracted netlist binds them; the LVS and the
   tests hold the cells and every such user against it; a sub-cell the benches instantiate is declared too), its
   `setup` (numbers every bench point starts from), `corners.libraries` (which of cornerMOShv / cornerCAP /
   cornerRES matter to it) and `corners.extremes` (the short form's corners and temperatures), its `benches`
   (each bench's point parameters, the figures it echoes, and validity checks such as a settled or a dead
   output) and its `monte_carlo` (bench, first seed, points). The loader checks every field, with file:line.
   Append its rows to `spec/frozen.yaml` when they first land: from then on they are frozen.
2. `cells/<block>.spice` (top subckt named like the block) and its sub-cells, one per file.
3. `benches/<bench>.sp.j2` per bench: `{{ corner_libs }}`, `.include {{ cell_path }}`, the bench elements, and a
   control loop `{% call(p, tag) each_point(points, runs, seed0) %}` (from `_kit.j2`) that runs a point and echoes
   `@@ {{ tag }} key=value ...`; the same template serves corner and Monte Carlo decks.
4. `datasheet/<block>.md.j2`, built from the macros in `datasheet/_shared.md.j2`.
5. Where needed, one module `aver_rect/blocks/<block>.py`: `point_params` (derived timing), `extra_points`
   (sweeps, design checks), `bench_context`, `extra_verdicts`, `datasheet` (its own plots), and its transient
   `SETTINGS` / `BEFORE` / `REFERENCE` / `TOLERANCE` for `make convergence`.
6. Its layout generator (see `layout/README.md`).

Then `python -m aver_rect run|mc|datasheet --block <block>` work, and `make sim`, `make yield`,
`make datasheet` cover it, because they take every block of `spec/`.

## Conventions
- Input amplitude A is the peak of V(RFP) − V(RFN); each side is driven with A/2 in antiphase.
- A corner is one section of each library, named `mos/cap/res` (`ss/wcs/typ`; `ss/wcs` and `ss` are short forms,
  the missing sections typical). Each deck is one ngspice process that loads its corner once and runs every point
  of its chunk in the control loop (`option temp`, `alter`); points are chunked so that every core is busy.
- Every deck runs beside a copy of the PDK's `.spiceinit` with `set num_threads=1` added, so parallel runs scale.
- A point whose simulation fails, whose measurement fails, whose transient stopped early, whose output is dead or
  has not settled is a FAIL with ngspice's first error line, its deck and its log, never a number. A failed
  transient is re-simulated once with half the maximum step, and the report says so.
- Every run checks the spec against the freeze (`spec/frozen.yaml`) first and refuses a spec that departs from it:
  a limit, a brief figure, a status or a row's kind changed; a row judged over fewer amplitudes, temperatures,
  corners, codes or supplies than the freeze holds, or under a condition key of its own; "every corner" expanding
  to fewer corners than frozen (a library dropped from `corners.libraries`); a row measuring another figure, on
  another bench or in another unit; a bench's validity check (output dead, Vout not settled) loosened or gone (it
  may tighten); the Monte Carlo's bench or first seed moved or its points narrowed; a setup value changed
  (frequency, caps, load, supplies). The error names the file, line and row, bench check or setup key. A test holds the frozen conditions and
  setup against the requirement's own text (Front-end requirements: the Rectifier and Stimulator tables and the
  mission's temperatures): a row over "every corner and temperature" holds every corner at −40/27/125 °C, and a
  rectifier row that names no amplitude holds the whole input range 1.0–3.0 V.
- **One list of what is not met, `spec/unmet.yaml`**, printed by CI at the end of every run
  (`python -m aver_rect unmet`): each failing row with its worst figure, where, the command that measured it and
  the attempts made, and each block, view or sign-off step not built or not signed off yet. Every block's short
  form simulates each listed point, and the tests require the rows that fail there to be exactly the listed
  ones: a new failure fails CI, and so does a listed row that passes (a stale list).
- The short form (`--corners short`, the tests) holds the typical corner at 27 °C and, at its temperature, the
  corner where each row of the block's last full run is worst (its datasheet's "worst at" column), every listed
  miss's point, and a corner off typical in every library the block sweeps; `tests/test_spec.py` checks each.
- Committed outputs carry no run path, run time or machine path; `make datasheet` run twice leaves `git status`
  clean.

## Simulate only what accuracy needs (`make convergence`)
Each transient bench's settings are held against a reference run with a 5× finer maximum step and a 3× longer
settle at the typical and extreme corners (every spec amplitude / code and supply), and every figure's error is
printed beside its tolerance (rectifier: ±0.2 points of PCE, ±2 mV of Vout, ±5 % of ripple). Chosen settings and
the CPU per point (ngspice's own user + system time, read from its rusage), measured in one run:

| bench | settings before | chosen | worst error against the reference (tolerance) | CPU per point before → chosen (reference) |
|---|---|---|---|---|
| rectifier_pce | settle 10 µs / 6 τ, 40 cycles, T/200 | settle 5 µs / 4 τ, 10 cycles, T/60 | PCE 0.087 pt (0.2), Vout 0.82 mV (2), ripple 1.27 % (5) over 25 points | 3.11 s → 0.54 s, **5.8× less** (38.3 s) |
| stimulator_pulse | 0.5 µs step, 25 µs lead | unchanged | \|code error\| 0.045 pt (0.1), imbalance 0.099 pt (0.1) over 150 points | 2.12 s → 2.13 s (4.73 s) |

Measured with `make convergence` on the 8-core chip machine while other jobs loaded it (CPU times are the decks'
own; the stimulator's 0.5 s per point on an idle machine). The rectifier point starts from a discharged output on
purpose: the start-up row needs the whole start-up, so no pre-charged initial condition is used; the drift check
(Vout may move at most 0.5 % between the last two windows) still judges settling at every point. The stimulator
gains nothing from a coarser step (gear's own step control and the phase edges set the cost) while its imbalance
error grows (1 µs: 0.11 pt, 2 µs: 0.38 pt), so its settings stay. `code_error` is the signed extreme of six
deviations; two of nearly equal size can swap sign, so it is compared by magnitude.

## Figures held against an independent measurement (`tests/test_independent.py`)
Every figure kind a spec row judges (its bench and measure) is compared in `make test` with values measured
apart from the bench templates, and a test fails when a row judges a kind that no comparison holds
(`test_every_figure_kind_a_row_judges_is_held`, which reads the kinds from the comparisons' own tables). The
sources: the shared cases c-R2 (rectifier PCE, Vout, ripple, start-up at ten points), c-R3 (stimulator phase
currents, charge imbalance, quiescent current at four points) and c-H1 (below), and `tests/independent.py`,
decks written there with their own sources, timing, step and netlist flattener, whose raw waveforms are reduced
in numpy: device stress (rectifier; every device and cap of the hybrid and the cascade), the hybrid's and the
cascade's ripple, Vout, PCE, start-up, the cascade's peak rail and largest MIM voltage, the stimulator's six
accuracy deviations and its quiescent current, one point of the extracted R+C rectifier, and one point of the
cascade's system bench (its own transistor-level I-V of the cascade and its own system deck on it: the rail's
lowest and highest during and between pulses, the stimulator's accuracy and charge imbalance on that rail, at
ss/bcs/bcs 125 °C, 1.5 V, where the rail dips 72 mV in each pulse; kit against reference 0.12 mV, 0.05 mV,
0.002 pt, 0.011 pt, tolerances 5 mV, 5 mV, 0.1 pt, 0.05 pt). Each comparison is shown to fail when its fault is
planted in a copy of the bench templates (or in the stress lines the benches are given): ripple as max − mean, a
factor of 2, start-up at 50 %, a minimum for a maximum (device stress, MIM voltage, peak rail, a phase's most
current), the rail's lowest and highest exchanged, a phase read in the wrong window or with the wrong sign, the
point at 27 °C, the schematic's figure for the extracted one. The cascade's short form also holds the rows' own
meaning at every system point: the rail's lowest never lies above its highest. The tolerances, each beside the agreement
measured, head the test file. Measured there: at the stimulator's 0.5 µs step the least and most current of a
phase right after its settling window are resolved to about 0.25 pt only (0.03 pt at 0.1 µs, which doubles the
CPU per point); where that deviation is the extreme, at ff/wcs 125 °C 3.3 V code 15, `code_error` reads 1.39 %
against 1.81 % at a 20 ns step (limit ±5 %). **Not mended:** that 0.42 pt error is past the 0.1 pt tolerance of
`make convergence`, whose table above holds only at the corners it runs (typical, ss 125 °C, ff −40 °C); the row's
verdict keeps 3.2 pt of margin there, and a 0.1 µs step would double the stimulator's CPU per point.

Every answer of the shared cases is met. A case answer the kit does not meet would be listed in
`spec/unmet.yaml` (`cases`), with the kit's figure and why, and the case's test fails when the misses are not
exactly the listed ones or an entry's value is no longer the case's own (`tests/test_spec.py`). c-R3's code-1
imbalance (tt/typ/typ 27 °C, 3.3 V) is the kit's 0.338 % against the case's 0.344 % ± 0.1 pt.

The hybrid's auxiliary power (`aux`), PCE, Vout, the plain cell's PCE and `dpce` are held against the shared case
c-H1 in `tests/test_hybrid.py`: six points, every one in the hybrid's short form, so the comparison adds no
simulation. Tolerances are the case's (PCE 0.5 pt, aux 3 % of its value, Vout 0.5 %, dpce 0.3 pt); the plain
cell's PCE, for which the case gives none, is held to the PCE's. Worst offsets measured: PCE −0.098 pt, aux
−0.29 %, Vout −0.063 %, plain PCE −0.084 pt, dpce −0.015 pt. Three planted runs, one passive point each (about
40 CPU s in all), show the comparison failing: the auxiliary power halved together with `dpce` of the wrong sign,
the plain cell's input power from one source, and ss/bcs 125 °C at 1.0 V simulated at 27 °C.

## CI budget
`.ci/run` (= `make test`) on the 8-core chip machine, clean clone, empty HOME: **33 min 38 s wall** with the
comparisons below marked added (363 tests; CPU minutes not recorded in that run), 38 min 10 s in a later run with
the spec edits of the one-revision check (366 tests); before them, 35 min 48 s wall,
185 CPU minutes (333 tests; `make test` prints the 30 slowest); two more runs of the same tests on the same machine,
busier, took 49 min 51 s (251 CPU minutes) and 41 min 51 s (212 CPU minutes). Before the checks below were added it took 23 min there. The
largest parts, as `--durations` measured them in the first run:

| part | wall (8 cores) | what |
|---|---|---|
| hybrid 30-run Monte Carlo (3.0 V: active mode) | 387 s | every run ~2 CPU min |
| cascade short form | 338 s | typical + 8 corner-temperatures where its full run is worst, each with the system bench (2 points, ~3 CPU min each); +4 corner-temperatures (start-up and the system rows' worst corners); the rail's lowest against its highest at every system point adds no simulation |
| rectifier sign-off and planted faults (shared fixture) | 190 s | build, DRC, LVS, rings, extraction, re-simulation at 5 corners × 3 temperatures, 13 faults; **+1 DRC run** (poly spacing exactly at the rule) |
| DRC complete-deck cases (c-D1) | 200 s | **added**: strip + M1.a, a killed table, tables switched off, hung runs |
| cascade 30-run Monte Carlo | 152 s | |
| hybrid short form | 145 s | +1 corner (tt/wcs/bcs 125 °C, the listed miss); case c-H1 read from it adds no simulation |
| independent measurements (c-R2, c-R3, raw-waveform decks) | ~100 s | the cascade's MIM voltage and peak rail planted beside the ripple and stress faults: no new run |
| cascade system bench against its independent deck | 120 s + 59 s (~4.6 CPU min) | **added**: the kit's I-V and system run and the reference's, then two planted system runs |
| c-H1 planted faults (hybrid, three passive points) | under 45 s (each under 15 s) | **added** |
| LVS port order / fingers (c-L1), judge and gate edges (c-J1), c-R1, c-P1, spec | ~50 s | the freeze's corners, measures, checks and Monte Carlo, and its one revision: +33 spec edits, ~6 s |

On a 2-core machine the same run has not been measured; from the CPU it spends (185-251 CPU minutes) it would
take about 95-125 minutes, well over the 60 minutes CI is allowed there (the two Monte Carlo runs and the
cascade's system points alone are ~100 CPU minutes). **Not met**, and listed in `spec/unmet.yaml`. The largest
saving in reach: the cascade's system bench runs at every short-form corner its rows hold (8 corner-temperatures,
16 points of ~3 CPU minutes), where only the 3 at which a system row is worst are needed (~30 CPU minutes).

## Other targets
| target | what |
|---|---|
| `make datasheet` | every block: all corners × temperatures with its sweeps, 300-run MC, its extras, layout sign-off and extracted re-run → `docs/datasheet_<block>.md`, plots in `docs/img/` |
| `make yield` | 300-run fixed-seed Monte Carlo of every block (rectifier seeds 1000…1299, stimulator 2000…2299), yield with its 95 % Wilson interval, failing seeds and rows named |
| `make sim` | every spec row of every block over all corners and temperatures, beside its limit and the brief's figure |
| `make sim-short` | the short form (typical at 27 °C + each block's extreme corners) |
| `make convergence` | the transient settings against the fine reference (above) |
| `make hand` | regenerates `docs/hand_analysis.md` from the sympy model |
| `make gds drc lvs ring checks area extract pex lef png` | one sign-off step each (`python -m aver_rect.layout <step> [--block B] [--gds FILE]`; `BLOCK=`, `GDS=` through make); `make layout` runs them all; see `layout/README.md` |
| `make faults` | planted faults (NMOS width/4 — PCE at 1.0 V and Vout —, opened gate, VOUT–RFP short, poly spacing one grid step under Gat.b beside a companion exactly at it that DRC must pass, ring removed, swapped pin labels, pin label on a floating pad, W changed in the layout only, narrowed VOUT strap, stale GDS), each caught by its own check |
| `make model` | Verilog-A model: transistor-level grid, deterministic fit, OpenVAF compile, comparison → `docs/model_rectifier.md` |
| `make benchmark` | runner speed |

## Running by hand
    .venv/bin/python -m aver_rect run --block rectifier                        # typical corner, the rows' temperatures
    .venv/bin/python -m aver_rect run --block rectifier --corners all -j 8     # 5 MOS × 3 CAP corners × 3 temperatures
    .venv/bin/python -m aver_rect run --block stimulator --corners short       # typical 27 °C + extremes
    .venv/bin/python -m aver_rect run --corners tt/typ,ss/wcs --temps 125 --sweeps
    .venv/bin/python -m aver_rect mc --block all --runs 30                     # fixed-seed Monte Carlo
    .venv/bin/python -m aver_rect datasheet --block stimulator
    .venv/bin/python -m aver_rect iv --corners all                             # rectifier switch I-V: R_on vs reverse current
    .venv/bin/python analysis/hand_analysis.py                                 # regenerates docs/hand_analysis.md
    .venv/bin/python -m aver_rect.layout all                                   # DRC, LVS, ring, area, C and R+C extraction + re-run, LEF, PNG
    .venv/bin/python -m aver_rect.layout lvs --gds other.gds                   # sign off a GDS drawn elsewhere

Each run writes `build/runs/<time>-<block>-<what>/` with every rendered deck, its log and `results.json/.csv`,
so any figure can be re-run by hand (`cd` there and `ngspice -b <deck>.sp`).

A long corner run or Monte Carlo need not be repeated for the datasheet: every point is stored whole
(`results.points.json`, `mc.points.json`) with a fingerprint of its own deck and of every netlist it includes, and

    .venv/bin/python -m aver_rect run --block hybrid --corners all -j 8 --run-dir build/runs/h-all
    .venv/bin/python -m aver_rect mc --block hybrid --runs 300 -j 8 --run-dir build/runs/h-mc
    .venv/bin/python -m aver_rect datasheet --block hybrid --reuse-run build/runs/h-all --reuse-mc build/runs/h-mc

takes those points only when every point of the datasheet's plan is there with the fingerprint it has now (same
bench, timing, corner, cell and sub-cells); a changed netlist, a missing point or a wider plan is refused, naming
the points (`tests/test_reuse.py`). The layout sign-off and the block's extras always run.

## Monte Carlo
The PDK's mismatch sections (`mos_tt_mismatch`, `cap_typ_mismatch`, `res_typ_mismatch`, as the block's libraries
say) at the typical process; process spread is covered by the corners, because loading a `*_stat` and a
`*_mismatch` section together silently removes the variation (see the toolchain notes). Run k uses
`setseed seed0+k` right before `reset`; a test checks that the same seeds give the same numbers and that the runs
do vary. A run passes when every row whose condition holds its points passes.

## Status
- Milestone 1 (spec tables, hand analysis, limits frozen): see `docs/hand_analysis.md`. One limit revised, the
  one revision the requirement allows (at milestone 1, from hand analysis, the requirement's figure printed
  beside it): rectifier ripple 100 mV → 300 mV over the full 1.0–3.0 V range, with the reason in
  `spec/rectifier.yaml`. **The rectifier does not meet the requirement's 100 mV ripple above about 2 V input**:
  80 mV at 2.0 V, 132 mV at 2.5 V, 192 mV at 3.0 V (tt 27 °C), worst 253.8 mV at 3.0 V, ff/bcs −40 °C
  (`python -m aver_rect datasheet --block rectifier`). With the requirement's own 40 pF and 20 kΩ, even a lossless
  bridge gives 154 mV at 3.0 V (bcs cap), and none meets 100 mV once its Vout exceeds 2.17 V (typical cap; hand analysis,
  section 4). No other limit is eased, and none can be: the loader refuses a second revised row in the freeze and
  a row revised after the milestone, however it lands.
  One row added after the freeze (status `added`, no brief figure, frozen since): device stress ≤ 3.3 V.
- **Rectifier: FAILS the requirement's PCE row over the input range** ("at least 40 % at every corner and
  temperature", judged at every amplitude of 1.0–3.0 V): worst 29.37 % at 3.0 V, ff/wcs/typ −40 °C (35.5 % at
  3.0 V, tt/typ/typ 27 °C; 66.3 % at 1.0 V), `python -m aver_rect datasheet --block rectifier`. The cross-coupled
  pair conducts in reverse after each peak, and that loss grows with the amplitude (hand analysis, sections 3–4);
  the cell as sized cannot meet 40 % above about 2 V. Listed in `spec/unmet.yaml`; every other rectifier row passes
  over every corner and temperature, and the NMOS-width/4 fault is caught by this PCE row at 1.0 V (38.6 % at tt
  27 °C) as well as by Vout. Stimulator: every row passes over every corner and temperature, 300/300 Monte Carlo
  runs: `docs/datasheet_rectifier.md`, `docs/datasheet_stimulator.md`. The rectifier's layout passes DRC (full deck,
  density excluded by the deck's own switch; every one of the deck's rule tables reported, a run with a table
  dead or switched off gives no verdict), LVS (the cell's port order as the spec's `pins`, pins by name, W/L,
  each MOS's finger count, cap sizes), its ring and centroid checks, and
  every row after C-only and R+C extraction (worst R+C Vout 1.037 V at ss/bcs 125 °C against 1.064 V schematic).
- Cascade: two rectifier stages (stage 2's NMOS in an isolated p-well, the PDK's `isolbox`) and a
  shunt over-voltage limiter; its own rows (frozen at landing) over 5 MOS × 3 CAP × 3 RES corners × 3
  temperatures, a system bench (cascade → 100 nF → stimulator at code 15, from the coil turning on), the limiter's
  trip over corners and mismatch, the substrate variant side by side, layout (DRC 0, LVS with the isolbox
  recognised, an own check that the isolation ring is tied to VOUT, which the PDK LVS cannot see), C-only and R+C
  re-simulation. `make datasheet` (`docs/datasheet_cascade.md`, 116 min on the 8-core machine while other jobs
  loaded it): every row passes at 914 points over 45 corners × 3 temperatures, 0 failed; worst peak rail 3.139 V
  (≤ 3.3) and Vout at 1.5 V 2.121 V (≥ 2.0) at ss/bcs/bcs 125 °C, Vout at 1.0 V 1.066 V (≥ 1.0) and PCE at 1.0 V
  55.48 % (≥ 50) at ss/wcs/bcs −40 °C, PCE at 1.5 V 60.43 % (≥ 55) at ff/wcs/bcs 125 °C, ripple 89.4 mV (≤ 100)
  at sf/bcs/bcs 125 °C; system rail 2.323–3.021 V (2.0–3.3) over 52 points; Monte Carlo 300/300 (Wilson
  98.7–100 %); extracted at typical 27 °C and those four corners: R+C peak rail 3.232 V (C-only 3.247 V), R+C
  Vout at 1.5 V 2.086 V, every row passing. The short form (`make test`) runs typical 27 °C and, at its temperature,
  the corner where each row of that full run is worst (eight corner-temperatures, the spec's `extremes`). Cost per point: ~11 s CPU schematic, ~145 s R+C. Its design study is kept in
  `docs/design/cascade/`.
- Hybrid rectifier (a kit block, not signed off): the plain cell's bridge with a common-gate comparator
  and driver per switch (both pairs driven), all powered from VOUT, a mode control on Vout with hysteresis that
  keeps the passive cross-coupled drive below the break-even (trip 1.18-1.40 V over the corners) and a small pump
  that boosts the passive-mode pass switches. Its rows (frozen at landing) over 5 MOS x 3 CAP x 3 RES
  corners (cornerRES: the rhigh bias and mode-detector resistors) x 3 temperatures; the bench runs
  the plain cell alongside (`dpce`) and reports the auxiliary current per point. **Schematic over the RES corners
  it fails pce_active**: the first 14 corners of `run --corners all` (210 points, tt and ss x CAP x RES x 3
  temperatures; the run was stopped when the layout showed the circuit must change) give PCE 52.85 % at tt/wcs/bcs
  125 C, 2.0 V (limit >= 60 %; also tt/typ/bcs 53.06 %, ss/bcs/bcs 57.98 %): with the rhigh at res_bcs the mode
  control's trip rises above the passive Vout at 2.0 V input (1.44 V) and the cell stays passive (mode 0.07); at
  res_typ and res_wcs the same points hand over (67-68 %). The short form (`make test`) simulates tt/wcs/bcs
  125 °C, where CI measures the miss again on every run (52.85 % at 2.0 V; listed in `spec/unmet.yaml`). Every other row passes at those points (dpce >= -1.21 pt,
  ripple <= 104.7 mV, aux <= 8.35 %, stress <= 3.010 V). At ff/wcs/wcs -40 C, 1.5 V the mode toggles (mode 0.39,
  0.4 pt below the plain cell; `run --corners ff/wcs/wcs --temps -40`). Layout (`layout/hybrid.py`): DRC 0, LVS match
  with the port order of both cells (hybrid, hybrid_core) as the spec's `pins`, pins by name, sizes and finger
  counts, rings, own checks `centroid` and `matched` (comparator inputs common-centroid with
  their bias reference), area 0.1413 mm2 (<= 0.15), five planted layout faults caught; the core is its own cell so
  the extracted netlist keeps the auxiliary supply VA for the bench's ammeter. **The extracted cell fails**: C-only
  at tt 27 C, PCE 21.5 / 65.3 / 29.6 / 47.3 / 58.3 % at 1.0 / 1.5 / 2.0 / 2.5 / 3.0 V. The comparators' outputs,
  pulled by 3*I0 with I0 ~ 0.26 uA at Vout 1.5 V, cannot carry the ~4 fF of wiring a layout adds (schematic +2 fF on
  each: 71.3 -> 63.0 % at 2.0 V), and at 1.0 V the passive-mode pump never starts: each pumping node carries
  33-35 fF of wiring (11 fF of it to its antiphase partner) against its 20 fF flying cap and swings 30 % of X
  instead of ~80 %, so the pass switches stay off (with those 66 coupling caps removed from the extracted netlist
  it starts: 63.9 %; docs/design/hybrid/REPORT.md). Both are circuit and layout work, open (layout/README.md,
  "Hybrid floorplan"). A larger pump (10 µm caps) starts the extracted cell but costs 4.1 pt at 1.5 V on the
  schematic (pump current into the clamps); the ENA hold that defines the mode at low VOUT is kept as
  `docs/design/hybrid/xpd.patch`.
  The study `docs/design/hybrid/hfix/` lumps the layout's C on the schematic (reproduces 26.7 % at 2.0 V) and
  measures why: with it the NMOS turn-off comes 7.8 ns after X crosses 0 (1.7 ns on the schematic), the drivers'
  current doubles (wiring charged from VOUT every period: by its hand estimate ~11 % of the input power at 3.0 V
  alone, so the 12 % aux row cannot be met with gate wiring of ~65 fF), and the pump's 20 fF flying caps lose their
  boost to ~34 fF of wiring per node (1.0 V: 16.7 %). Its candidate cells (bias x2, 8·I0 loads, NAND/NOR drivers,
  10 µm pump caps) reach 52.8 % at 2.0 V and 60.3 % at 3.0 V (tt) with the lumped C and still fail four rows.
  Not done: `make datasheet`, the 300-run Monte Carlo.
- Stimulator with its own reference: not on main as the kit's block; kept as one diff against main,
  `docs/design/stimulator/stim14.patch` (`git apply`). The accuracy after trim now passes where it was measured
  (worst −4.18 % at ff/typ/bcs 125 °C, 2.0 V, code 15, over every corner × temperature × supply on codes 1, 2, 4, 8,
  15; the trim resistor's mix rebalanced) and the block has its layout (DRC 0, LVS match, own checks, faults). Not
  done: every code over every corner, the 300-run Monte Carlo, the extracted re-simulation, `make datasheet` for it
  and for the cascade's system section (`docs/design/README.md`).
