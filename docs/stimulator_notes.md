# Biphasic current stimulator: design notes

Cells: `cells/stimulator.spice` (top, `.include`s the leaves), `cells/stim_unit.spice`, `cells/stim_dac.spice`,
`cells/stim_bridge.spice`, `cells/stim_inv.spice`, `cells/stim_nor2.spice`. Devices: sg13_hv_nmos,
sg13_hv_pmos and one rhigh; no capacitor, no ideal element inside the block.
Benches: `benches/stimulator_{linearity,charge,quiescent,compliance}.sp.j2`; kit: `aver_rect/stimulator.py`;
tests: `tests/test_stimulator.py`.

## Pins
`stimulator VDD VSS IREF B0 B1 B2 B3 PHC PHA SHORT PD ELA ELB`

| pin | meaning |
|---|---|
| VDD, VSS | 2.0 … 3.3 V supply, ground/substrate |
| IREF | reference current **1 µA sunk by the block** (a bench ideal source from VDD). Required tolerance ±1 % (system-supplied, e.g. a trimmed bandgap current); the DAC ratio error is measured separately at the nominal 1 µA, so the system budget is ±1 % + the measured ratio error. The reference runs **continuously** and is counted in the quiescent current. |
| B0…B3 | code bits, B0 = LSB (5 µA) |
| PHC, PHA | cathodic / anodic phase enables, high active, never both high |
| SHORT | electrode shorting, high active |
| PD | power-down, high active: reference nodes pulled to VSS, all mirrors off, IREF shunted to VSS |
| ELA, ELB | electrode. Cathodic: current pulled out of ELA (ELB tied to VDD); anodic: out of ELB (ELA to VDD) |

## Architecture
- **Reference / DAC (stim_dac, stim_unit).** Elementary device E = mirror 2 µm / 10 µm (20 µm²) + bit switch
  2/0.5 + cascode 2/1, at 1 µA. Reference branch 1 E, bits 5, 10, 20, 40 E (5/10/20/40 µA); 76 E in all
  (mirror area 1520 µm²). Every branch is the same cell with `m = n`, so ratio is set by device count,
  and the reference branch carries the same (always-on, gate = PDB) switch as the outputs.
- **Self-biased wide-swing cascode:** IREF → node A (all cascode gates) → rhigh 0.5/147 µm → node B (all mirror
  gates and drain of the reference cascode). Mirror Vds = Vgs(M) + I·R − Vgs(C) ≈ 0.57 V (tt, 27 °C, sim),
  identical in reference and outputs, so the resistor's corner moves only the headroom, not the ratio.
- **Gating:** ENk = Bk AND (PHC OR PHA) (stim_inv + stim_nor2): the DAC only conducts inside a phase.
- **H-bridge (stim_bridge):** NMOS 20/0.5 from ELA/ELB to the DAC node (gate = phase), PMOS 20/0.4 from
  ELA/ELB to VDD (gate = inverted opposite phase), NMOS 4/0.5 shorting switches ELA, ELB → VSS. The
  **same DAC current** flows in both phases, so mirror mismatch does not enter the charge balance. The NMOS
  bridge switch (gate at VDD) sits in saturation for most of the phase and acts as a second cascode.
- **Power-down:** PD pulls A and B to VSS; the 1 µA reference then flows to VSS (counted in iq).

## Pulse timing (benches; aver_rect/stimulator.py `TIMING`)
| event | time |
|---|---|
| PD low, SHORT low | 5 µs |
| cathodic phase | 25 … 75 µs (**50 µs**) |
| interphase gap | 10 µs |
| anodic phase | 85 … 135 µs (50 µs) |
| SHORT high (PD high again) | 140 … 240 µs |

PD must go low ≥ 20 µs before the first phase (gates of 76 E charged from 1 µA). Edges 10 ns.
The phase width is limited to 50 µs on purpose: at the start of the anodic phase the electrode capacitor's
voltage I·T/C aids the current and lifts ELB above VDD by about I·(T/C − R) − switch drop; at 75 µA and 50 µs
that is ~0.3 V, small enough that the off PMOS (gate at VDD) stays off. At 100 µs it would be ~0.7 V and the
off PMOS / drain-well diode would leak charge: a longer pulse needs a return-side regulator (see Missing).

Electrode need (end of a phase, full scale): I·R + I·T/C = 75 µA·1 kΩ + 75 µA·50 µs/10 nF = 0.45 V.

## Measures (what each bench computes)
- `stimulator_linearity`: transient, cathodic + gap + anodic into 1 kΩ + 10 nF. code_error = the extreme of six
  deviations from 5 µA × code: min and max of the instantaneous electrode current in each phase after a 5 µs
  settling window, and each phase's whole charge (edges included) / 50 µs. `option method=gear`
  (trapezoidal rings ±10 % on the floating electrode node), `reltol=1e-4` (one point aborted at 1e-3).
- `stimulator_charge`: full pulse + shorting. imbalance = |Qc + Qa| / |Qc| (charges through the electrode, edges
  included); residual = voltage on the 10 nF 0.5 µs before shorting, and after 100 µs of shorting.
- `stimulator_quiescent`: `op`, PD high, phases low, SHORT high, B = 1111; iq = current out of VDD including
  the 1 µA reference source (hung from VDD).
- `stimulator_compliance` (no spec row): DC, cathodic, the electrode replaced by a source ELB−ELA swept 0…VDD;
  v_comp = first voltage where |I/(5 µA·code) − 1| reaches 5 %; judged against the 0.45 V·code/15 need.
- A transient that aborts still lets ngspice measure on the partial data: every transient echoes its end
  time (`t_end`) and the DC its last swept value (`v_end`); short ones are FAILs with deck and log.

## Hand vs simulation
| item | hand | sim (tt, 27 °C unless said) |
|---|---|---|
| mirror Vgs at 1 µA, 2/10 | — | 0.92 V (0.95 V −40 °C, 0.88 V 125 °C) |
| I·R on rhigh 0.5/147 (1360 Ω/□ ⇒ 400 kΩ) | 0.40 V | 0.48 V (node A − node B) |
| mirror Vds | Vgs + IR − Vgs,cas ≈ 0.4 V | 0.57 V |
| DAC-node minimum | ~0.6 V | DAC node 0.98–1.01 V at 75 µA, VDD 2.0 V, electrode 0.45 V |
| headroom needed at 2.0 V (75 µA, 50 µs) | 0.45 V + ~0.4 V | compliance ≥ 1.65 V (worst corner, see report) |
| charge per phase, code 15 | 3.75 nC | 3.80 nC (edge transients add ~1.3 %, equal in both phases) |
| quiescent | 1 µA reference + leakage | 1.00–1.01 µA |

Mismatch (not simulated — no Monte Carlo in these benches): section 7 of hand_analysis gives σ(I)/I per
20 µm² device at Vov ≈ 0.2 V of ≈ 1.6 %; the LSB (5 E) against the single-E reference is then σ ≈ 1.7 %,
3σ ≈ 5.2 %, just **over** the ±5 % budget before the reference tolerance. The reference branch should be
enlarged (e.g. 5 E in parallel fed with 5 µA only while PD is low, or a longer-L reference device) before
layout. Charge balance is insensitive to mirror mismatch (one DAC, both phases).

## Missing / known limits
- No Monte Carlo run (mismatch only by hand, above; the LSB sits at ~3σ = 5.2 %).
- IREF is an external 1 µA ±1 % input; no in-block reference (an rhigh-based one would move ±25 % over the
  RES corners and could not meet ±5 % untrimmed).
- Phase width fixed at 50 µs by the anodic over-VDD excursion; 100 µs+ needs a return-side regulator.
- No layout, no extracted parasitics; logic edges are ideal 10 ns bench edges.
- The CAP corner is a no-op for this block (no capacitor); `--corners all` = 5 MOS × 3 RES at cap typ,
  `--corners full` runs all 45.

## Results, all corners (5 MOS × 3 RES, cap typ; −40/27/125 °C; VDD 2.0 and 3.3 V; codes 1–15)
`.venv/bin/python -m aver_rect.stimulator --corners all -j 8` — 4140 points, 60 decks, 0 failed, 692 s on a
shared 8-core machine.

| row | worst | where | limit |
|---|---|---|---|
| accuracy (code_error) | +2.43 % (all points +0.26 … +2.43 %) | code 15, 3.3 V, ff/typ/wcs, 125 °C | ±5 % |
| charge imbalance | 0.62 % | code 15, 3.3 V, ff/typ/wcs, 125 °C | ≤ 2 % |
| residual after anodic phase | +2.35 mV (−0.17 … +2.35 mV) | same | reported |
| residual after 100 µs shorting | 0.048 mV | code 15, 2.0 V, sf/typ/wcs, 125 °C | reported |
| quiescent iq (incl. 1 µA IREF) | 1.011 µA | 3.3 V, ff/typ/bcs, 125 °C | ≤ 2 µA |
| compliance v_comp (no row) | ≥ 1.65 V vs 0.45 V needed | code 15, 2.0 V, ss/typ/bcs, 125 °C | ≥ need |
