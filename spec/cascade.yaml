# Cascade specification: two rectifier stages (parallel at the RF input, in series on the DC path)
# and a shunt over-voltage limiter; the rail the stimulator runs from. The rows are this block's own, set with
# their reasons and frozen from their first landing (spec/frozen.yaml). Input amplitude = peak of
# V(RFP) - V(RFN), each side A/2 in antiphase, as for the rectifier.
block: cascade
cell: cells/cascade.spice
# the block's pins in the order of its cell's .subckt line: every user binds them by position (the benches'
# XDUT lines, the extracted netlist); the LVS holds the cell netlist against it
pins: [RFP, RFN, VOUT, VSS]
corners:
  libraries: [mos, cap, res]       # caps of the stages; the limiter's rhigh/rppd divider and pull-up
  # short form (tests) and extracted sign-off: typical at 27 C and where the full run (make datasheet, 914
  # points) is worst: ss/bcs/bcs hot (peak rail and stress 3.139 V, Vout at 1.5 V 2.121 V), ss/wcs/bcs cold
  # (Vout and PCE at 1.0 V), ff/wcs/bcs hot (PCE at 1.5 V), sf/bcs/bcs hot (ripple 89.4 mV)
  # short form (tests): the typical corner at 27 C and, at its temperature, the corner where the full run is
  # worst for each row (docs/datasheet_cascade.md, "worst at"; tests/test_spec.py holds them against it)
  extremes: {ss/bcs/bcs: [125], ss/wcs/bcs: [-40, 125], ff/wcs/bcs: [125], sf/bcs/bcs: [125], ss/wcs/wcs: [-40],
             ff/bcs/wcs: [125], ss/bcs/wcs: [-40]}
setup:
  drive: differential sine, each side A/2 in antiphase
  frequency_Hz: 13.56e+6
  coupling_cap_F: 40.0e-12
  load_cap_F: 40.0e-12
  # 40 kOhm: each of the two stages then carries the single cell's current (55 uA at 2.2 V)
  load_ohm: 40.0e+3
benches:
  cascade_pce:
    params: [amplitude_V, frequency_Hz, load_ohm]
    keys: [pce, vout, ripple, t_startup, drift, t_end, t_stop, vpeak, stress, cap_v]
    checks:
      - {key: vout, min: 0.01, fail: "output dead: Vout {value:.3g} V, the cascade does not rectify"}
      - {key: drift, max: 0.5, fail: "Vout not settled: drifts {value:.2f} % between the last two windows"}
  # the cascade's average output current against a forced rail (transistor level): the system bench's source
  cascade_iv:
    params: [amplitude_V, frequency_Hz]
    keys: [i_2v, t_end, t_stop]
  # cascade (averaged, from cascade_iv) + 100 nF reservoir + our stimulator at code 15, from the coil turning on
  cascade_system:
    params: [amplitude_V, frequency_Hz]
    keys: [rail_min, rail_max, rail_peak, t_rail_ms, code_error, imbalance, t_end, t_stop]
    after: cascade_iv
  # the limiter alone, DC: its trip (1 mA) and its current below the trip (datasheet; Monte Carlo distribution)
  cascade_limiter:
    keys: [trip, i_2v2_uA, i_2v35_uA, v_end, v_stop]
    transient: false
monte_carlo:
  bench: cascade_pce
  seed0: 1000
  condition: {amplitude_V: [1.5, 3.0], temps_C: [27]}
rows:
  - id: setup
    brief_line: "Setup: 13.56 MHz differential drive, 40 pF per coupling cap and per stage output cap, 40 kOhm load"
    kind: setup
    status: added
    reason: >-
      A 40 kOhm load makes each stage carry the single cell's current at twice the voltage, so the single
      stage's sizing and the brief's rectifier rows carry over to each stage.
  - id: vout_15
    brief_line: "Vout at least 2.0 V at 1.5 V input"
    figure: Vout at 1.5 V input
    unit: V
    measure: vout
    bench: cascade_pce
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}
    limit: {min: 2.0}
    status: added
    reason: The stimulator needs a 2.0-3.3 V supply; one stage gives 1.06 V worst case at 1.5 V input.
  - id: vout_10
    brief_line: "Vout at least 1.0 V at 1.0 V input"
    figure: Vout at 1.0 V input
    unit: V
    measure: vout
    bench: cascade_pce
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {min: 1.0}
    status: added
    reason: The bottom of the coil range must still give the single cell's 1.0 V (the brief's Vout row).
  - id: vpeak
    brief_line: "Vout at most 3.3 V at every input up to 3.0 V, start-up overshoot included"
    figure: peak rail, whole transient from 0 V
    unit: V
    measure: vpeak
    bench: cascade_pce
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 3.3}
    status: added
    reason: >-
      Without a limiter two stages reach 4.47 V in start-up at 3.0 V input; the 3.3 V devices and the
      stimulator on the rail are rated 3.3 V.
  - id: pce_typ
    brief_line: "PCE at least 60 % at 1.5 V, tt 27 C"
    figure: PCE at 1.5 V, typical
    unit: "%"
    measure: pce
    bench: cascade_pce
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27]}
    limit: {min: 60}
    status: added
    reason: Two stages in series must keep the single cell's efficiency (62-68 % at 1.5 V); the limiter's current below its trip counts as loss.
  - id: pce_15
    brief_line: "PCE at least 55 % at 1.5 V at every corner"
    figure: PCE at 1.5 V
    unit: "%"
    measure: pce
    bench: cascade_pce
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}
    limit: {min: 55}
    status: added
    reason: The single cell's worst 61.6 % less the second stage's and the limiter's losses.
  - id: pce_10
    brief_line: "PCE at least 50 % at 1.0 V at every corner"
    figure: PCE at 1.0 V
    unit: "%"
    measure: pce
    bench: cascade_pce
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {min: 50}
    status: added
    reason: At the bottom of the range the stage-2 body effect and the limiter's bias weigh most; 50 % keeps the brief's 40 % with margin.
  - id: startup
    brief_line: "Start-up to 90 % within 20 us at 1.0 V input"
    figure: start-up to 90 % of Vout at 1.0 V
    unit: us
    measure: t_startup
    bench: cascade_pce
    condition: {amplitude_V: [1.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 20}
    status: added
    reason: The brief's start-up row, at the input where start-up is slowest.
  - id: ripple
    brief_line: "Ripple at most 100 mV up to 1.5 V input"
    figure: ripple (peak-to-peak) up to 1.5 V input
    unit: mV
    measure: ripple
    bench: cascade_pce
    condition: {amplitude_V: [1.0, 1.25, 1.5], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 100}
    status: added
    reason: >-
      The brief's 100 mV where the rail is below the limiter's trip; above it the shunt sets the rail and the
      stimulator's 100 nF reservoir filters it.
  - id: stress
    brief_line: "Device stress at most 3.3 V: |Vgs| |Vds| |Vgd| |Vdb| |Vsb| of every transistor"
    figure: device stress, every transistor
    unit: V
    measure: stress
    bench: cascade_pce
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 3.3}
    status: added
    reason: >-
      sg13_hv_nmos / sg13_hv_pmos 3.3 V rating; junctions (drain/source to bulk) included because a stage-2
      NMOS on the substrate sees the rail across its drain junction.
  - id: mim_voltage
    brief_line: "Voltage across every cap_cmim within the MIM rating the PDK documents"
    figure: largest |V| across any cap_cmim
    unit: V
    measure: cap_v
    bench: cascade_pce
    condition: {amplitude_V: [1.0, 1.25, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 3.3}
    status: added
    reason: >-
      The PDK documents no operating rating for cap_cmim: the SG13G2 process specification, section 2.12, gives
      only the breakdown BVMIM min 15 V; the layout rules and model files give none. The devices' 3.3 V rating
      is used.
  - id: sys_rail_min
    brief_line: "System: the rail stays within 2.0-3.3 V during and between pulses, low side"
    figure: system rail, lowest during and between pulses
    unit: V
    measure: rail_min
    bench: cascade_system
    condition: &system {amplitude_V: [1.5, 3.0], temps_C: [-40, 125],
                        corners: [tt/typ/typ, ss/bcs/bcs, ss/bcs/wcs, ss/wcs/bcs, ss/wcs/wcs, ff/bcs/bcs, ff/bcs/wcs,
                                  ff/wcs/bcs, ff/wcs/wcs, sf/bcs/bcs, sf/wcs/wcs, fs/bcs/bcs, fs/wcs/wcs]}
    limit: {min: 2.0}
    status: added
    reason: >-
      The stimulator's supply range. Corners: the MOS corners that bound the limiter's trip and the cascade's
      strength (ss, ff) with every CAP x RES extreme, sf and fs with the matched extremes, and typical; each
      system point costs a transistor-level I-V and a 25 ms transient (about 3 CPU minutes), so the 45 x 3
      corner points of the block's rows are not repeated here.
  - id: sys_rail_max
    brief_line: "System: the rail stays within 2.0-3.3 V during and between pulses, high side"
    figure: system rail, highest during and between pulses
    unit: V
    measure: rail_max
    bench: cascade_system
    condition: *system
    limit: {max: 3.3}
    status: added
    reason: The stimulator's supply range and the 3.3 V device rating.
  - id: sys_accuracy
    brief_line: "System: the stimulator's accuracy row still passes on this rail"
    figure: stimulator accuracy on the cascade's rail, code 15
    unit: "%"
    measure: code_error
    bench: cascade_system
    condition: *system
    limit: {min: -5, max: 5}
    status: added
    reason: The stimulator's own accuracy row (+-5 %, brief), held on the rail the cascade makes.
  - id: sys_imbalance
    brief_line: "System: the stimulator's charge-balance row still passes on this rail"
    figure: stimulator charge imbalance on the cascade's rail, code 15
    unit: "%"
    measure: imbalance
    bench: cascade_system
    condition: *system
    limit: {max: 2}
    status: added
    reason: The stimulator's own charge-balance row (2 %, brief), held on the rail the cascade makes.
  - id: area
    brief_line: "Area at most 0.25 mm2 with caps"
    figure: area (layout bounding box, caps included)
    unit: mm2
    measure: area
    bench: layout
    limit: {max: 0.25}
    status: added
    reason: Six 40 pF MIM arrays (0.163 mm2 of MIM) plus the limiter, wells and rings.
