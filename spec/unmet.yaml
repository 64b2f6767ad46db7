# The one list of what the front end does not meet yet. CI prints it at the end of every run.
#
# figures: a spec row that fails, with its worst measured figure (`best`, in the row's unit), where (`corner`,
#   `temp` and the words of `where`), the command that measured it, the analysis behind it and the attempts made
#   to meet it. The loader (aver_rect.spec.load_unmet) refuses an entry whose figure meets its row's limit (a met
#   row leaves the list), and the tests hold every block's short form against this list: the rows that fail there
#   are exactly the listed rows of that block, and each listed point is simulated there, so a listed miss is
#   measured again on every CI run and never hidden behind "every row passes".
# items: a block, cell, view or sign-off step of the requirement that is not built or not signed off yet.
# The list is empty only when every row, block, cell, view and fault of the requirement is met.
figures:
  - block: rectifier
    row: pce_corners
    best: 29.37
    corner: ff/wcs/typ
    temp: -40
    where: "@amplitude 3 V ff/wcs/typ -40 °C (PCE, limit >= 40 % at every corner and temperature over 1.0-3.0 V)"
    measured: "python -m aver_rect datasheet --block rectifier (405 points: 15 corners x 3 temperatures x 5 amplitudes
      and the sweeps); at tt/typ/typ 27 °C, 3.0 V: 35.5 %"
    analysis: >-
      Hand analysis (docs/hand_analysis.md, sections 3-4): the cross-coupled pair conducts in reverse after each
      peak while its overdrive Vout/2 + (A/2)cos(theta) - Vt stays positive; the reverse charge grows with the
      amplitude, and the switches are as wide as Vout >= 1.0 V at 1.5 V, ss/bcs, 125 °C needs. PCE therefore
      falls from 66 % at 1.0 V to 30-36 % at 3.0 V. Meeting 40 % at 3.0 V needs a cell that cuts the reverse
      conduction (the hybrid rectifier's comparator-driven switches, or gate drive that turns the switches off
      before the reverse interval); the plain cell as sized cannot.
    attempts: []
  - block: hybrid
    row: pce_active
    best: 52.85
    corner: tt/wcs/bcs
    temp: 125
    where: "@amplitude 2 V tt/wcs/bcs 125 °C (PCE in active mode, limit >= 60 % at 2.0-3.0 V)"
    measured: "python -m aver_rect run --block hybrid --corners all -j 7 (stopped after 14 of 45 corners); also
      tt/typ/bcs 125 °C 53.06 %, ss/bcs/bcs 125 °C 57.98 %"
    analysis: >-
      With the rhigh resistors at res_bcs the mode control's trip rises above the passive Vout at 2.0 V input
      (1.44 V), so the cell stays in passive mode (mode 0.07) and gives the plain cell's PCE; at res_typ and res_wcs
      the same points hand over to active mode (67-68 %). The trip needs a detector with less corner and
      temperature spread (layout/README.md, "Hybrid floorplan"; docs/design/hybrid/REPORT.md).
    attempts: []
items:
  - block: hybrid
    what: extracted re-simulation (C-only and R+C) against every row
    state: >-
      Fails. C-only at tt/typ/typ 27 °C: PCE 21.5 / 65.3 / 29.6 / 47.3 / 58.3 % at 1.0 / 1.5 / 2.0 / 2.5 / 3.0 V
      (pce_corners >= 40 %, pce_active >= 60 %): the comparators' outputs cannot carry the layout's wiring
      capacitance and the passive-mode pump does not start at 1.0 V (docs/design/hybrid/REPORT.md and hfix/).
  - block: hybrid
    what: full corner run, 300-run Monte Carlo and datasheet
    state: >-
      Not done: the full run was stopped after 14 of 45 corners (210 points) once the layout showed that the cells
      must change; no docs/datasheet_hybrid.md.
  - block: stimulator
    what: layout, and the stimulator with its own reference (Front-end requirements, Phase 2, third item)
    state: >-
      Not on main: kept as one diff, docs/design/stimulator/stim14.patch (DRC 0 and LVS match on its layout;
      accuracy after trim -4.18 % worst where measured). Not done: every code over every corner, the 300-run
      Monte Carlo, the extracted re-simulation and its datasheet.
  - block: kit
    what: CI within 60 minutes on a 2-core machine
    state: >-
      Not met: `.ci/run` took 33 min 38 s (363 tests) and 38 min 10 s (366 tests), before that 35 min 48 s (185
      CPU minutes) and, on a busier host, 49 min 51 s (251 CPU minutes) on the 8-core machine, so about 95-125
      minutes on 2 cores. The hybrid's 30-run Monte Carlo at 3.0 V and the cascade's system-bench points (16, ~3
      CPU minutes each; 6 of them would do) are the largest parts (README, "CI budget").
cases:
  # an answer of a shared case (../shared/cases/) that the project does not meet: the point's index in the case's
  # points.yaml (from 0), the figure, the case's value and tolerance (as the case gives them: a test holds them
  # against the case's own file, so a corrected case shows the entry stale), what the kit measures, and why
  []
