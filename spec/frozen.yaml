# Milestone-1 freeze (2026-12-16): limits confirmed or revised once by docs/hand_analysis.md.
# Written once at the milestone; tests/test_spec.py fails if spec/*.yaml departs from it, and every run refuses
# a spec whose limit departs from it. Never regenerate. A row added later (status added, or a new block's rows)
# is appended here when it first lands and is frozen from then on.
rectifier:
  setup:
    brief: {}
    limit: {}
    status: confirmed
  input_range:
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
  pce_typ:
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
  pce_corners:
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
  vout:
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
  ripple:
    brief: {max: 100}
    limit: {max: 300}
    status: revised
  startup:
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
  stress:          # added after the milestone (landed 2026-12-16)
    brief: {}
    limit: {max: 3.3}
    status: added
  area:
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
stimulator:
  dac:
    brief: {}
    limit: {}
    status: confirmed
  accuracy:
    brief: {min: -5, max: 5}
    limit: {min: -5, max: 5}
    status: confirmed
  charge_imbalance:
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
  quiescent:
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
# issue 13 (cascade): the block's own rows, set with their reasons in the issue; frozen from this first landing
cascade:
  setup:
    brief: {}
    limit: {}
    status: added
  vout_15:
    brief: {}
    limit: {min: 2.0}
    status: added
  vout_10:
    brief: {}
    limit: {min: 1.0}
    status: added
  vpeak:
    brief: {}
    limit: {max: 3.3}
    status: added
  pce_typ:
    brief: {}
    limit: {min: 60}
    status: added
  pce_15:
    brief: {}
    limit: {min: 55}
    status: added
  pce_10:
    brief: {}
    limit: {min: 50}
    status: added
  startup:
    brief: {}
    limit: {max: 20}
    status: added
  ripple:
    brief: {}
    limit: {max: 100}
    status: added
  stress:
    brief: {}
    limit: {max: 3.3}
    status: added
  mim_voltage:
    brief: {}
    limit: {max: 3.3}
    status: added
  sys_rail_min:
    brief: {}
    limit: {min: 2.0}
    status: added
  sys_rail_max:
    brief: {}
    limit: {max: 3.3}
    status: added
  sys_accuracy:
    brief: {}
    limit: {min: -5, max: 5}
    status: added
  sys_imbalance:
    brief: {}
    limit: {max: 2}
    status: added
  area:
    brief: {}
    limit: {max: 0.25}
    status: added
# issue 12 (hybrid): the block's own rows, set with their reasons in the issue; frozen from this first landing
hybrid:
  setup:
    brief: {}
    limit: {}
    status: added
  input_range:
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
  pce_typ:
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
  pce_corners:
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
  pce_active:
    brief: {}
    limit: {min: 60}
    status: added
  pce_vs_plain:
    brief: {}
    limit: {min: -2}
    status: added
  vout:
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
  ripple:
    brief: {}
    limit: {max: 150}
    status: added
  startup:
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
  aux_current:
    brief: {}
    limit: {max: 12}
    status: added
  stress:
    brief: {}
    limit: {max: 3.3}
    status: added
  area:
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
