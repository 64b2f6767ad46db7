# Milestone-1 freeze (2026-12-16): limits confirmed, or revised by docs/hand_analysis.md; one row only is revised
# (rectifier ripple, the one revision the requirement allows), and the loader refuses a second.
# Written once at the milestone; tests/test_spec.py fails if spec/*.yaml departs from it, and every run refuses
# a spec that departs from it. Never regenerate. A row added later (status added, or a new block's rows) is
# appended here when it first lands and is frozen from then on.
# What is frozen, row by row: the brief's figure, the limit and the status (exactly); the condition the row is
# judged over (amplitudes, temperatures, corner scope, codes, supplies), which a spec may widen but never narrow
# and never move off the setup with a key of its own; and, on the setup row, the setup's values (exactly).
# Added with them (what decides a verdict as much as its limit): the row's kind, and for a figure row the bench,
# the measure and the unit (exactly); corner_set, the corners the row's scope expands to over the block's
# libraries ("every corner"), which may grow, never lose one; checks, the bench's validity checks (a point
# outside them is a failure, never a figure), which may tighten or be added to, never loosen or go.
# Per block, monte_carlo: its bench and first seed (exactly) and the points it is judged at (widen, never narrow).
# The conditions are the requirement's: a row over "every corner and temperature" holds every corner at
# -40/27/125 C, and a row that names no amplitude holds the whole input range 1.0-3.0 V (Front-end
# requirements, Rectifier table); tests/test_spec.py holds them against the requirement's text.
rectifier:
  setup:
    brief: {}
    limit: {}
    status: confirmed
    values:
      drive: differential sine, each side A/2 in antiphase
      frequency_Hz: 13560000.0
      coupling_cap_F: 4.0e-11
      load_cap_F: 4.0e-11
      load_ohm: 20000.0
    kind: setup
  input_range:
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
    kind: range
  pce_typ:
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27.0]}
    kind: figure
    bench: rectifier_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_corners:
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: rectifier_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ, tt/bcs/typ, tt/wcs/typ, ss/typ/typ, ss/bcs/typ, ss/wcs/typ, ff/typ/typ, ff/bcs/typ, ff/wcs/typ, sf/typ/typ, sf/bcs/typ, sf/wcs/typ, fs/typ/typ, fs/bcs/typ, fs/wcs/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  vout:
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: rectifier_pce
    measure: vout
    unit: V
    corner_set: [tt/typ/typ, tt/bcs/typ, tt/wcs/typ, ss/typ/typ, ss/bcs/typ, ss/wcs/typ, ff/typ/typ, ff/bcs/typ, ff/wcs/typ, sf/typ/typ, sf/bcs/typ, sf/wcs/typ, fs/typ/typ, fs/bcs/typ, fs/wcs/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  ripple:
    brief: {max: 100}
    limit: {max: 300}
    status: revised
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: rectifier_pce
    measure: ripple
    unit: mV
    corner_set: [tt/typ/typ, tt/bcs/typ, tt/wcs/typ, ss/typ/typ, ss/bcs/typ, ss/wcs/typ, ff/typ/typ, ff/bcs/typ, ff/wcs/typ, sf/typ/typ, sf/bcs/typ, sf/wcs/typ, fs/typ/typ, fs/bcs/typ, fs/wcs/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  startup:
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: rectifier_pce
    measure: t_startup
    unit: us
    corner_set: [tt/typ/typ, tt/bcs/typ, tt/wcs/typ, ss/typ/typ, ss/bcs/typ, ss/wcs/typ, ff/typ/typ, ff/bcs/typ, ff/wcs/typ, sf/typ/typ, sf/bcs/typ, sf/wcs/typ, fs/typ/typ, fs/bcs/typ, fs/wcs/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  stress:          # added after the milestone (landed 2026-12-16)
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: rectifier_pce
    measure: stress
    unit: V
    corner_set: [tt/typ/typ, tt/bcs/typ, tt/wcs/typ, ss/typ/typ, ss/bcs/typ, ss/wcs/typ, ff/typ/typ, ff/bcs/typ, ff/wcs/typ, sf/typ/typ, sf/bcs/typ, sf/wcs/typ, fs/typ/typ, fs/bcs/typ, fs/wcs/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  area:
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
    condition: {}
    kind: figure
    bench: layout
    measure: area
    unit: mm2
  monte_carlo:      # the fixed seeds and the points every run is judged at
    bench: rectifier_pce
    seed0: 1000
    condition: {amplitude_V: [1.5, 3.0], temps_C: [27.0]}
stimulator:
  dac:
    brief: {}
    limit: {}
    status: confirmed
    values:
      electrode: 1 kOhm in series with 10 nF (bench element, not part of the block)
      supply_V: [2.0, 3.3]
      lsb_A: 5.0e-06
      iref_A: 1.0e-06
      electrode_ohm: 1000.0
      electrode_F: 1.0e-08
      phase_s: 5.0e-05
      gap_s: 1.0e-05
    kind: setup
  accuracy:
    brief: {min: -5, max: 5}
    limit: {min: -5, max: 5}
    status: confirmed
    condition: {supply_V: [2.0, 3.3], codes: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: stimulator_pulse
    measure: code_error
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs]
    checks: []
  charge_imbalance:
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
    condition: {supply_V: [2.0, 3.3], codes: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: stimulator_pulse
    measure: imbalance
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs]
    checks: []
  quiescent:
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
    condition: {supply_V: [2.0, 3.3], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: stimulator_quiescent
    measure: iq
    unit: uA
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs]
    checks: []
# cascade: the block's own rows, each with its reason in spec/cascade.yaml; frozen from their first landing
  monte_carlo:      # the fixed seeds and the points every run is judged at
    bench: stimulator_pulse
    seed0: 2000
    condition: {supply_V: [2.0, 3.3], codes: [1, 15], temps_C: [27.0]}
cascade:
  setup:
    brief: {}
    limit: {}
    status: added
    values:
      drive: differential sine, each side A/2 in antiphase
      frequency_Hz: 13560000.0
      coupling_cap_F: 4.0e-11
      load_cap_F: 4.0e-11
      load_ohm: 40000.0
    kind: setup
  vout_15:
    brief: {}
    limit: {min: 2.0}
    status: added
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: vout
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  vout_10:
    brief: {}
    limit: {min: 1.0}
    status: added
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: vout
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  vpeak:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: vpeak
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_typ:
    brief: {}
    limit: {min: 60}
    status: added
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27.0]}
    kind: figure
    bench: cascade_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_15:
    brief: {}
    limit: {min: 55}
    status: added
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_10:
    brief: {}
    limit: {min: 50}
    status: added
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  startup:
    brief: {}
    limit: {max: 20}
    status: added
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: t_startup
    unit: us
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  ripple:
    brief: {}
    limit: {max: 100}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: ripple
    unit: mV
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  stress:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: stress
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  mim_voltage:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: cascade_pce
    measure: cap_v
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  sys_rail_min:
    brief: {}
    limit: {min: 2.0}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
    kind: figure
    bench: cascade_system
    measure: rail_min
    unit: V
    corner_set: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]
    checks: []
  sys_rail_max:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
    kind: figure
    bench: cascade_system
    measure: rail_max
    unit: V
    corner_set: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]
    checks: []
  sys_accuracy:
    brief: {}
    limit: {min: -5, max: 5}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
    kind: figure
    bench: cascade_system
    measure: code_error
    unit: '%'
    corner_set: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]
    checks: []
  sys_imbalance:
    brief: {}
    limit: {max: 2}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
    kind: figure
    bench: cascade_system
    measure: imbalance
    unit: '%'
    corner_set: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]
    checks: []
  area:
    brief: {}
    limit: {max: 0.25}
    status: added
    condition: {}
    kind: figure
    bench: layout
    measure: area
    unit: mm2
# hybrid: the block's own rows, each with its reason in spec/hybrid.yaml; frozen from their first landing
  monte_carlo:      # the fixed seeds and the points every run is judged at
    bench: cascade_pce
    seed0: 1000
    condition: {amplitude_V: [1.5, 3.0], temps_C: [27.0]}
hybrid:
  setup:
    brief: {}
    limit: {}
    status: added
    values:
      drive: differential sine, each side A/2 in antiphase
      frequency_Hz: 13560000.0
      coupling_cap_F: 4.0e-11
      load_cap_F: 4.0e-11
      load_ohm: 20000.0
    kind: setup
  input_range:
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
    kind: range
  pce_typ:
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27.0]}
    kind: figure
    bench: hybrid_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_corners:
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_active:
    brief: {}
    limit: {min: 60}
    status: added
    condition: {amplitude_V: [2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: pce
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  pce_vs_plain:
    brief: {}
    limit: {min: -2}
    status: added
    condition: {amplitude_V: [1.0, 1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: dpce
    unit: pt
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  vout:
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: vout
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  ripple:
    brief: {}
    limit: {max: 150}
    status: added
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: ripple
    unit: mV
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  startup:
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: t_startup
    unit: us
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  aux_current:
    brief: {}
    limit: {max: 12}
    status: added
    condition: {amplitude_V: [3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: aux
    unit: '%'
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  stress:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
    kind: figure
    bench: hybrid_pce
    measure: stress
    unit: V
    corner_set: [tt/typ/typ, tt/typ/bcs, tt/typ/wcs, tt/bcs/typ, tt/bcs/bcs, tt/bcs/wcs, tt/wcs/typ, tt/wcs/bcs, tt/wcs/wcs, ss/typ/typ, ss/typ/bcs, ss/typ/wcs, ss/bcs/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/typ, ss/wcs/bcs, ss/wcs/wcs, ff/typ/typ, ff/typ/bcs, ff/typ/wcs, ff/bcs/typ, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/typ, ff/wcs/bcs, ff/wcs/wcs, sf/typ/typ, sf/typ/bcs, sf/typ/wcs, sf/bcs/typ, sf/bcs/bcs, sf/bcs/wcs, sf/wcs/typ, sf/wcs/bcs, sf/wcs/wcs, fs/typ/typ, fs/typ/bcs, fs/typ/wcs, fs/bcs/typ, fs/bcs/bcs, fs/bcs/wcs, fs/wcs/typ, fs/wcs/bcs, fs/wcs/wcs]
    checks: [{key: vout, min: 0.01}, {key: drift, max: 0.5}]
  area:
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
    condition: {}
    kind: figure
    bench: layout
    measure: area
    unit: mm2
  monte_carlo:      # the fixed seeds and the points every run is judged at
    bench: hybrid_pce
    seed0: 1000
    condition: {amplitude_V: [3.0], temps_C: [27.0]}
