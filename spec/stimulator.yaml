# Biphasic current stimulator specification: one row per line of the brief's table.
# Accuracy reference point: ideal current = 5 uA x code.
block: stimulator
cell: cells/stimulator.spice
# the block's pins in the order of its cell's .subckt line: every bench's XDUT line binds them by position
pins: [VDD, VSS, IREF, B0, B1, B2, B3, PHC, PHA, SHORT, PD, ELA, ELB]
corners:
  libraries: [mos, res]            # no capacitor in the block (the 10 nF is a bench element): CAP stays typ
  # short form (tests): the typical corner at 27 C and, at its temperature, the corner where the full run is
  # worst for each row (docs/datasheet_stimulator.md, "worst at"; tests/test_spec.py holds them against it):
  # ss/wcs cold: accuracy; ff/wcs hot: charge imbalance; ff/bcs hot: quiescent current; ss/bcs hot: compliance
  extremes: {ss/typ/wcs: [-40], ff/typ/wcs: [125], ff/typ/bcs: [125], ss/typ/bcs: [125]}
setup:
  electrode: 1 kOhm in series with 10 nF (bench element, not part of the block)
  supply_V: [2.0, 3.3]
  lsb_A: 5.0e-6                    # brief: 5 uA LSB
  iref_A: 1.0e-6                   # reference current from the bench into pin IREF (system: 1 uA +/-1 %)
  electrode_ohm: 1.0e+3
  electrode_F: 10.0e-9
  phase_s: 50.0e-6                 # width of each phase
  gap_s: 10.0e-6                   # interphase gap
benches:
  # accuracy and charge balance on one transient per point
  stimulator_pulse:
    params: [supply_V]
    keys: [code_error, i_cath_uA, i_anod_uA, imbalance, qc_nC, qa_nC, vres_mV, vshort_mV, vr_mV, t_end, t_stop]
  stimulator_quiescent:
    params: [supply_V]
    keys: [iq]
    transient: false
  # design check without a spec row: the highest electrode voltage each code holds within 5 %
  stimulator_compliance:
    params: [supply_V]
    keys: [v_comp, err0, v_end, v_stop]
    transient: false
monte_carlo:
  bench: stimulator_pulse
  seed0: 2000
  # the LSB (largest relative mismatch) and full scale (largest systematic error, least headroom at 2.0 V)
  # at both supply ends; codes 2-14 hold more devices than the LSB against the same reference
  condition: {supply_V: [2.0, 3.3], codes: [1, 15], temps_C: [27]}
rows:
  - id: dac
    brief_line: "Current DAC: 4 bits, 5 uA LSB, biphasic, driven into a 1 kOhm plus 10 nF electrode model"
    kind: setup
    status: confirmed
  - id: accuracy
    brief_line: "Accuracy: each code within +/-5 % for supply 2.0 to 3.3 V"
    figure: code current error vs 5 uA x code
    unit: "%"
    measure: code_error
    bench: stimulator_pulse
    condition: {supply_V: [2.0, 3.3], codes: 1-15, corners: all, temps_C: [-40, 27, 125]}
    brief: {min: -5, max: 5}
    limit: {min: -5, max: 5}
    status: confirmed
  - id: charge_imbalance
    brief_line: "Charge imbalance between phases: at most 2 %"
    figure: charge imbalance cathodic vs anodic
    unit: "%"
    measure: imbalance
    bench: stimulator_pulse
    condition: {supply_V: [2.0, 3.3], codes: 1-15, corners: all, temps_C: [-40, 27, 125]}
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
  - id: quiescent
    brief_line: "Quiescent current: at most 2 uA"
    figure: supply current, no stimulation
    unit: uA
    measure: iq
    bench: stimulator_quiescent
    condition: {supply_V: [2.0, 3.3], corners: all, temps_C: [-40, 27, 125]}
    brief: {max: 2}
    limit: {max: 2}
    status: confirmed
