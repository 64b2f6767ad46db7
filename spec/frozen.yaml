# Milestone-1 freeze (2026-12-16): limits confirmed or revised once by docs/hand_analysis.md.
# Written once at the milestone; tests/test_spec.py fails if spec/*.yaml departs from it, and every run refuses
# a spec that departs from it. Never regenerate. A row added later (status added, or a new block's rows) is
# appended here when it first lands and is frozen from then on.
# What is frozen, row by row: the brief's figure, the limit and the status (exactly); the condition the row is
# judged over (amplitudes, temperatures, corner scope, codes, supplies), which a spec may widen but never narrow
# and never move off the setup with a key of its own; and, on the setup row, the setup's values (exactly).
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
  input_range:
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
  pce_typ:
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27.0]}
  pce_corners:
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  vout:
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  ripple:
    brief: {max: 100}
    limit: {max: 300}
    status: revised
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  startup:
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  stress:          # added after the milestone (landed 2026-12-16)
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  area:
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
    condition: {}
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
  accuracy:
    brief: {min: -5, max: 5}
    limit: {min: -5, max: 5}
    status: confirmed
    condition: {supply_V: [2.0, 3.3], codes: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  charge_imbalance:
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
    condition: {supply_V: [2.0, 3.3], codes: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  quiescent:
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
    condition: {supply_V: [2.0, 3.3], corners: all, temps_C: [-40.0, 27.0, 125.0]}
# cascade: the block's own rows, each with its reason in spec/cascade.yaml; frozen from their first landing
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
  vout_15:
    brief: {}
    limit: {min: 2.0}
    status: added
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  vout_10:
    brief: {}
    limit: {min: 1.0}
    status: added
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  vpeak:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  pce_typ:
    brief: {}
    limit: {min: 60}
    status: added
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27.0]}
  pce_15:
    brief: {}
    limit: {min: 55}
    status: added
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  pce_10:
    brief: {}
    limit: {min: 50}
    status: added
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  startup:
    brief: {}
    limit: {max: 20}
    status: added
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  ripple:
    brief: {}
    limit: {max: 100}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  stress:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  mim_voltage:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  sys_rail_min:
    brief: {}
    limit: {min: 2.0}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
  sys_rail_max:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
  sys_accuracy:
    brief: {}
    limit: {min: -5, max: 5}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
  sys_imbalance:
    brief: {}
    limit: {max: 2}
    status: added
    condition: {amplitude_V: [1.5, 3.0], temps_C: [-40.0, 125.0], corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs, ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
  area:
    brief: {}
    limit: {max: 0.25}
    status: added
    condition: {}
# hybrid: the block's own rows, each with its reason in spec/hybrid.yaml; frozen from their first landing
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
  input_range:
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
  pce_typ:
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27.0]}
  pce_corners:
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  pce_active:
    brief: {}
    limit: {min: 60}
    status: added
    condition: {amplitude_V: [2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  pce_vs_plain:
    brief: {}
    limit: {min: -2}
    status: added
    condition: {amplitude_V: [1.0, 1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  vout:
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  ripple:
    brief: {}
    limit: {max: 150}
    status: added
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  startup:
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  aux_current:
    brief: {}
    limit: {max: 12}
    status: added
    condition: {amplitude_V: [3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  stress:
    brief: {}
    limit: {max: 3.3}
    status: added
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40.0, 27.0, 125.0]}
  area:
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
    condition: {}
