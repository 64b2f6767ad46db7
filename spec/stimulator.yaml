# Biphasic current stimulator specification: one row per line of the brief's table.
# Accuracy reference point: ideal current = 5 uA x code.
block: stimulator
cell: cells/stimulator.spice
setup:
  electrode: 1 kOhm in series with 10 nF (bench element, not part of the block)
  supply_V: [2.0, 3.3]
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
    bench: stimulator_linearity
    condition: {supply_V: [2.0, 3.3], codes: 1-15, corners: all, temps_C: [-40, 27, 125]}
    brief: {min: -5, max: 5}
    limit: {min: -5, max: 5}
    status: confirmed
  - id: charge_imbalance
    brief_line: "Charge imbalance between phases: at most 2 %"
    figure: charge imbalance cathodic vs anodic
    unit: "%"
    measure: imbalance
    bench: stimulator_charge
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
