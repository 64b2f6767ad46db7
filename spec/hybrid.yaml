# Hybrid rectifier specification: the cross-coupled bridge of the plain cell whose switches are driven
# by comparators powered from VOUT (active mode), with a transistor-level mode control that keeps the passive
# cross-coupled drive where active drive loses. The rows are this block's own, each with its reason, and
# frozen from their first landing (spec/frozen.yaml). Input amplitude = peak of V(RFP) - V(RFN), each
# side A/2 in antiphase, as for the rectifier. Every quiescent current of the amplifiers and the mode control
# is drawn from VOUT and so counted as loss in every PCE figure.
block: hybrid
cell: cells/hybrid.spice
# the block's pins in the order of each cell's .subckt line: every user binds them by position (the bench's XDUT
# line, the extracted netlist); the LVS holds the cell netlists against them
pins:
  hybrid: [RFP, RFN, VOUT, VSS]
  # the core with the auxiliary supply VA a pin of its own: the bench instantiates it (ammeter between VOUT and
  # VA) and the extraction writes it
  hybrid_core: [RFP, RFN, VOUT, VSS, VA]
corners:
  # 5 MOS x 3 CAP corners and cornerRES: the cell's rhigh resistors set the comparator
  # bias (I0 ~ 1/R: the auxiliary current and the comparators' speed) and the mode detector's load (the trip
  # moves by ~n Ut ln(R ratio) on the detector's gate); the divider ratio does not depend on the corner
  libraries: [mos, cap, res]
  # short form (tests): the typical corner at 27 C, the two MOS/CAP corners where the mode control's trip is
  # closest to the passive Vout at res_typ: ss/bcs hot (trip 1.40 V against the passive Vout 1.445 V at
  # A = 2.0 V; also the lowest Vout at 1.5 V) and ff/wcs cold (trip 1.18 V against the passive Vout 1.148 V at
  # A = 1.5 V; also the step the comparator edges need most), and the worst point measured over the RES corners:
  # tt/wcs/bcs hot, where the rhigh at res_bcs lifts the trip above the passive Vout and the cell stays passive at
  # 2.0 V (pce_active, a listed miss in spec/unmet.yaml). No full run yet (its datasheet would name the rest).
  extremes: {ss/bcs: [125], ff/wcs: [-40], tt/wcs/bcs: [125]}
setup:
  drive: differential sine, each side A/2 in antiphase
  frequency_Hz: 13.56e+6
  coupling_cap_F: 40.0e-12
  load_cap_F: 40.0e-12
  load_ohm: 20.0e+3
benches:
  # the hybrid cell and, in the same deck at the same corner and temperature, the plain cell (cells/rectifier.spice)
  # driven alike: dpce = PCE(hybrid) - PCE(plain) at the same point
  hybrid_pce:
    params: [amplitude_V, frequency_Hz, load_ohm]
    keys: [pce, vout, ripple, t_startup, drift, t_end, t_stop, aux, iaux_uA, mode, pce_plain, vout_plain, dpce, stress]
    checks:
      - {key: vout, min: 0.01, fail: "output dead: Vout {value:.3g} V, the cell does not rectify"}
      - {key: drift, max: 0.5, fail: "Vout not settled: drifts {value:.2f} % between the last two windows"}
monte_carlo:
  bench: hybrid_pce
  seed0: 1000
  # active mode at the top of the range: the comparators' offsets and the drivers' current matter most there
  condition: {amplitude_V: [3.0], temps_C: [27]}
rows:
  - id: setup
    brief_line: "Setup: 13.56 MHz differential drive, 40 pF coupling and load caps, 20 kOhm load; amplifiers and mode control powered from VOUT only"
    kind: setup
    status: added
    reason: >-
      The plain cell's setup (brief), so that the hybrid and the plain cell are compared point by point; the
      auxiliary circuits have no other supply, so their current is a loss inside every PCE figure.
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
    bench: hybrid_pce
    condition: {amplitude_V: [1.5], corners: typical, temps_C: [27]}
    brief: {min: 50}
    limit: {min: 50}
    status: confirmed
  - id: pce_corners
    brief_line: "PCE: at least 40 % at every corner and temperature (read over the whole 1.0-3.0 V range)"
    figure: PCE, whole input range
    unit: "%"
    measure: pce
    bench: hybrid_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    brief: {min: 40}
    limit: {min: 40}
    status: confirmed
  - id: pce_active
    brief_line: "PCE at least 60 % at 2.0, 2.5 and 3.0 V at every corner and temperature"
    figure: PCE at 2.0-3.0 V
    unit: "%"
    measure: pce
    bench: hybrid_pce
    condition: {amplitude_V: [2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {min: 60}
    status: added
    reason: >-
      Where the plain cell loses most (53.5 % tt, 29.4 % worst at 3.0 V from reverse conduction), a fast
      comparator driving both switch pairs reached 66.8-75.4 % at 2.0 V and 71.1-73.0 % at 3.0 V over all 45
      corner points in the block's feasibility sketch, its driver current counted as loss; 60 % keeps margin
      for the mode control, the bias and mismatch.
  - id: pce_vs_plain
    brief_line: "PCE at 1.0 and 1.5 V no worse than the plain cell's at the same point minus 2 points"
    figure: PCE(hybrid) - PCE(plain cell), same corner, temperature and amplitude
    unit: pt
    measure: dpce
    bench: hybrid_pce
    condition: {amplitude_V: [1.0, 1.5], corners: all, temps_C: [-40, 27, 125]}
    limit: {min: -2}
    status: added
    reason: >-
      At the bottom of the range the active drive loses (turn-off delay against an 18 ns conduction window at
      1.5 V; no start at 1.0 V), so the hybrid must stay passive there; the pass switches, the pump and the
      mode control may cost at most 2 points against the plain cell.
  - id: vout
    brief_line: "Vout: at least 1.0 V at 1.5 V input"
    figure: Vout
    unit: V
    measure: vout
    bench: hybrid_pce
    condition: {amplitude_V: [1.5], corners: all, temps_C: [-40, 27, 125]}
    brief: {min: 1.0}
    limit: {min: 1.0}
    status: confirmed
  - id: ripple
    brief_line: "Ripple at most 150 mV over the whole 1.0-3.0 V range (the requirement's table says 100 mV)"
    figure: ripple (peak-to-peak), whole input range
    unit: mV
    measure: ripple
    bench: hybrid_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 150}
    status: added
    reason: >-
      The droop of an efficient bridge at 3.0 V, I_L/(f C_L) with 40 pF and 20 kOhm, is 90-109 mV over the CAP
      corners; reverse conduction must not add more than about 40 mV (the plain cell's 254 mV at 3.0 V is mostly
      reverse conduction).
  - id: startup
    brief_line: "Start-up to 90 % of Vout within 20 us, from Vout = 0 (over the whole range)"
    figure: start-up to 90 % of Vout from 0 V
    unit: us
    measure: t_startup
    bench: hybrid_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    brief: {max: 20}
    limit: {max: 20}
    status: confirmed
  - id: aux_current
    brief_line: "Amplifier + mode-control current, reported per point, at most 12 % of input power at 3.0 V"
    figure: auxiliary power VOUT x I(VA) over input power
    unit: "%"
    measure: aux
    bench: hybrid_pce
    condition: {amplitude_V: [3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 12}
    status: added
    reason: >-
      The block's feasibility sketch drew 14-21 uA of driver current at 3.0 V (VOUT about 2.5 V, input about
      420 uW: 8-12 %); 12 % bounds what the drive may cost where it gains most.
  - id: stress
    brief_line: "Device stress at most 3.3 V at every device over the whole range: |Vgs| |Vds| |Vgd| |Vdb| |Vsb| of every transistor"
    figure: device stress, every transistor
    unit: V
    measure: stress
    bench: hybrid_pce
    condition: {amplitude_V: [1.0, 1.5, 2.0, 2.5, 3.0], corners: all, temps_C: [-40, 27, 125]}
    limit: {max: 3.3}
    status: added
    reason: sg13_hv_nmos / sg13_hv_pmos 3.3 V rating; the pump lifts the pass switches' gates above VOUT.
  - id: area
    brief_line: "Area: at most 0.15 mm2 including capacitors"
    figure: area (layout bounding box, caps included)
    unit: mm2
    measure: area
    bench: layout
    brief: {max: 0.15}
    limit: {max: 0.15}
    status: confirmed
