# Biphasic current stimulator: design notes

Cells: `cells/stimulator.spice` (top, `.include`s the leaves), `cells/stim_unit.spice`, `cells/stim_ref.spice`, `cells/stim_dac.spice`,
`cells/stim_bridge.spice`, `cells/stim_inv.spice`, `cells/stim_nor2.spice`. Devices: sg13_hv_nmos,
sg13_hv_pmos and one rhigh; no capacitor, no ideal element inside the block.
Benches: `benches/stimulator_{linearity,charge,pulse,quiescent,compliance,mc}.sp.j2` (pulse, linearity, charge and mc share
`benches/_stimulator_pulse.j2`); kit: `aver_rect/stimulator.py`; datasheet: `aver_rect/stim_datasheet.py` →
`docs/datasheet_stimulator.md`; tests: `tests/test_stimulator.py`.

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
  2/0.5 + cascode 2/1, at 1 µA. Bits 5, 10, 20, 40 E (5/10/20/40 µA), each the same cell with `m = n`.
  **Reference (stim_ref, issue 6):** one mirror device of 3 fingers 2 µm / 30 µm — the W/L of E (1/5) at 9× its
  area (180 µm²), same finger width as the outputs — with E's switch (always on, gate = PDB) and cascode.
  Mirror area 75 E + 180 µm² = 1680 µm². Rejected (simulated, tt/27 °C): 4 µm/20 µm (same W/L, wider finger)
  −5.1 % code error from the narrow-width effect; 3 × 3 series-parallel stack of E −2.9 % (−3.9 % ss/−40 °C,
  body effect of the stacked devices); 3 × 2/30 −0.2 … +2.3 % over the corners tried, kept.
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
- All pulse benches: `option method=gear reltol=1e-4 rshunt=1e12` (rshunt: 1 TΩ per node to ground, a solver aid, ≤ 3.3 pA per node).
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

Mismatch: section 7 of hand_analysis gives σ(I)/I per 20 µm² device at Vov ≈ 0.2 V of ≈ 1.6 %. With the old
single-E reference the LSB (5 E) against it was σ ≈ 1.7 %, 3σ ≈ 5.2 % — over ±5 %. With the 180 µm² reference
the hand figure is σ ≈ 0.87 % (3σ ≈ 2.6 %); the Monte Carlo (below, and the datasheet) gives the simulated σ.
Charge balance is insensitive to mirror mismatch (one DAC, both phases).

## Monte Carlo
`python -m aver_rect.stimulator mc --runs N`: `mos_tt_mismatch` + `res_typ_mismatch` (cap typ; never with `_stat`),
27 °C, seeds 2000 + k (`setseed` then `reset` per run), chunks of consecutive runs, one ngspice per chunk in parallel.
Per run: LSB and full scale at 2.0 and 3.3 V, each one transient measured with the corner benches' macros (accuracy
and charge). Yield = runs meeting the accuracy and charge-imbalance rows, 95 % Wilson interval
(`aver_rect.rectifier.wilson`). Codes 2–14 are not in the MC (time); their branches hold more devices than the LSB.
**`reset` restores the deck's options** (trapezoidal, reltol 1e-3): set `option method=gear reltol=1e-4` after each
`reset`, otherwise the current rings ±10 % and the code error reads ±10 % (seen; the rectifier MC bench sets no
options after `reset`, worth a check there).

## Missing / known limits
- Monte Carlo only at tt/27 °C and for codes 1 and 15 (mismatch on top of corners not simulated).
- IREF is an external 1 µA ±1 % input; no in-block reference (an rhigh-based one would move ±25 % over the
  RES corners and could not meet ±5 % untrimmed).
- Phase width fixed at 50 µs by the anodic over-VDD excursion; 100 µs+ needs a return-side regulator.
- No layout, no extracted parasitics; logic edges are ideal 10 ns bench edges.
- The CAP corner is a no-op for this block (no capacitor); `--corners all` = 5 MOS × 3 RES at cap typ,
  `--corners full` runs all 45.

## Results, all corners (5 MOS × 3 RES, cap typ; −40/27/125 °C; VDD 2.0 and 3.3 V; codes 1–15)
With the 180 µm² reference (issue 6). `python -m aver_rect.stimulator datasheet --runs 300 -j 8` (corners + MC +
repeat check) → `docs/datasheet_stimulator.md`; 4140 bench results, 0 failed; 3 of 1350 pulse transients aborted
("timestep too small", node iref at a phase edge / a logic source at t = 0) and passed when re-simulated alone with
a 0.4 µs maximum step (named in the datasheet). Accuracy and charge share one transient per point
(`stimulator_pulse`), which halved the corner time: 394 s for the corners, 187 s MC, 589 s in all, on a shared 8-core
machine (load ~10 from other jobs; an earlier run under load 12–15 took 756 s); the previous separate benches took
692 s for the corners alone.

| row | worst | where | limit |
|---|---|---|---|
| accuracy (code_error) | +2.59 % (all points −1.2 … +2.6 %) | code 15, 2.0 V, ss/typ/wcs, −40 °C | ±5 % |
| charge imbalance | 0.59 % | code 15, 3.3 V, ff/typ/wcs, 125 °C | ≤ 2 % |
| residual after anodic phase | +2.23 mV | same | reported |
| residual after 100 µs shorting | 0.047 mV | code 15, 2.0 V, sf/typ/wcs, 125 °C | reported |
| quiescent iq (incl. 1 µA IREF) | 1.01 µA | 3.3 V, ff/typ/typ, 125 °C | ≤ 2 µA |
| compliance v_comp (no row) | ≥ 1.64 V vs 0.45 V needed | code 15, 2.0 V, ss/typ/bcs, 125 °C | ≥ need |

Monte Carlo, 300 runs (seeds 2000–2299, codes 1 and 15 at 2.0 and 3.3 V): 300/300, 95 % Wilson interval
98.7 … 100 %; σ of the LSB current 0.55 % (hand 0.88 %, single-E reference 1.72 %), full scale 0.36 % (hand 0.55 %);
the hand Pelgrom estimate is ~1.6× above the simulated σ (cause not investigated; the assumed Vov = 0.2 V is the
likely lever, as the Vt term dominates). 3 of 1200 MC transients re-simulated as above. Same seed → identical numbers (re-run check).
The figures in this section are from the run of 2026-12-16; the datasheet is the live record.
