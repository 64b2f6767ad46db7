# Rectifier specification: one row per line of the brief's table.
# Convention: input amplitude = peak of V(RFP) - V(RFN) (differential peak); each side is
# driven with half of it, in antiphase. Used by every bench, the hand analysis and the datasheet.
block: rectifier
cell: cells/rectifier.spice
# the block's pins in the order of its cell's .subckt line: every user binds them by position (the benches'
# XDUT lines, the symbol, the model, the extracted netlist); the LVS holds the cell netlist against it
pins: [RFP, RFN, VOUT, VSS]
corners:
  libraries: [mos, cap]            # no resistor in the cell: cornerRES stays at res_typ
  # short form (tests): the typical corner at 27 C and, at its temperature, the corner where the full run is
  # worst for each row (docs/datasheet_rectifier.md, "worst at"; tests/test_spec.py holds them against it):
  # ss/bcs hot: Vout; ff/bcs cold: ripple; ff/wcs cold: PCE over the input range (a listed miss at 3.0 V);
  # ss/wcs at 27 C: start-up; ss/wcs hot: device stress
  extremes: {ss/bcs: [125], ff/bcs: [-40], ff/wcs: [-40], ss/wcs: [27, 125]}
setup:
  drive: differential sine, each side A/2 in antiphase
  frequency_Hz: 13.56e+6
  coupling_cap_F: 40.0e-12
  load_cap_F: 40.0e-12
  load_ohm: 20.0e+3
benches:
  rectifier_pce:
    params: [amplitude_V, frequency_Hz, load_ohm]
    keys: [pce, vout, ripple, t_startup, drift, t_end, t_stop, n_vgs, n_vds, p_vgs, p_vds, vgd, stress]
    checks:
      - {key: vout, min: 0.01, fail: "output dead: Vout {value:.3g} V, the cell does not rectify"}
      - {key: drift, max: 0.5, fail: "Vout not settled: drifts {value:.2f} % between the last two windows"}
  rectifier_device_iv:
    keys: [ron_n, ron_p, irev_n, irev_p]
    transient: false
monte_carlo:
  bench: rectifier_pce
  seed0: 1000
  condition: {amplitude_V: [1.5, 3.0], temps_C: [27]}
rows:
  - id: setup
    brief_line: "Setup: differential 13.56 MHz drive, 40 pF coupling and load caps, 20 kOhm load, as in the thesis"
    kind: setup
    status: confirmed
  - id: input_range
    brief_line: "Input amplitude: 1.0 to 3.0 V"
    kind: range
    figure: input amplitude (differential peak)
    unit: V
    brief: {min: 1.0, max: 3.0}
    limit: {min: 1.0, max: 3.0}
    status: confirmed
  - id: pce_typ
    brief_line: "PCE: at least 50 % typical at 1.5 V"
    figure: PCE
    unit: "%"
    measure: pce
    bench: rectifier_pce
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27]}
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
  - id: pce_corners
    brief_line: "PCE: at least 40 % at every corner and temperature"
    figure: PCE
    unit: "%"
    measure: pce
    bench: rectifier_pce
    # the whole input range (Front-end requirements, Rectifier table: "Input amplitude: 1.0 to 3.0 V")
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
  - id: vout
    brief_line: "Vout: at least 1.0 V at 1.5 V input"
    figure: Vout
    unit: V
    measure: vout
    bench: rectifier_pce
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
  - id: ripple
    brief_line: "Ripple: at most 100 mV"
    figure: ripple (peak-to-peak)
    unit: mV
    measure: ripple
    bench: rectifier_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    brief: {max: 100}
    limit: {max: 300}
    status: revised
    reason: >-
      The brief fixes C_L = 40 pF and R_L = 20 kOhm, and the droop I_L/(2 f C_L) alone exceeds 100 mV once
      Vout > 2.17 V; a lossless bridge at A = 3.0 V gives 154 mV with the bcs cap. The cross-coupled pair also
      conducts in reverse after each peak while its overdrive Vout/2 + (A/2)cos(theta) - Vt stays positive, and
      switches wide enough to hold Vout >= 1.0 V at the slow corner draw that reverse charge from C_L: the hand
      model gives 285 mV at A = 3.0 V, ff -40 C, bcs cap. Revised to 300 mV (model rounded up to 50 mV) over
      the whole 1.0-3.0 V range; docs/hand_analysis.md sections 3-4.
  - id: startup
    brief_line: "Start-up to 90 % of Vout: within 20 us"
    figure: start-up to 90 % of Vout
    unit: us
    measure: t_startup
    bench: rectifier_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
  - id: stress
    brief_line: "(added after the freeze) Device stress: largest |Vgs|, |Vds|, |Vgd| of any transistor, beside the 3.3 V rating"
    figure: device stress, max of Vgs Vds Vgd
    unit: V
    measure: stress
    bench: rectifier_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 3.3}
    status: added
    reason: sg13_hv_nmos / sg13_hv_pmos 3.3 V operating rating; the brief's 3.0 V input comes close to it.
  - id: area
    brief_line: "Area: at most 0.15 mm2 including capacitors"
    figure: area (layout bounding box, caps included)
    unit: mm2
    measure: area
    bench: layout
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
