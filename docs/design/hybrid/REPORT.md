# Hybrid rectifier (issue 12): state of branch `hybrid12`

Not signed off: no layout, no full `make datasheet` run (its 300-run Monte Carlo and the variant over every corner
were not run in the session). The block is in the kit (`spec/hybrid.yaml`, `cells/hybrid*.spice`,
`benches/hybrid_pce.sp.j2`, `aver_rect/blocks/hybrid.py`, `datasheet/hybrid.md.j2`, `tests/test_hybrid.py`,
hand analysis section 8); every figure below is the kit's bench (`hybrid_pce`) through the kit's engine.

## Where the auxiliary current went at 3.0 V, and what changed

Design-study cells (`docs/design/hybrid/cells/`), tt 27 °C, A = 3.0 V, each auxiliary group on its own 0 V ammeter
from VOUT (study deck, gear, T/200): drivers 8.9 µA, mode control 1.9 µA, bias 1.8 µA, comparators 1.1 µA, pump
0.6 µA: 14.4 µA, 8.6 % of the input power. The drivers' share is the switches' gate charge (about 94 fC per
switch per cycle at Vout 2.5 V) plus crowbar in their first inverter while the comparator output slews (about
70 fC); the bias, the comparators' 3·I0 loads and the mode detector's RL branch scale with VOUT. Changes, each
measured (ff/bcs 125 °C, 3.0 V, aux share 9.94 % before):

- mode detector: RL 3× longer and M1 3× longer (same trip, a third of the current): 9.35 %, PCE +1.1 pt;
- bias resistor RB 1.5× (I0 and the comparators' loads −33 %): 8.82 % alone, PCE +1.6 pt;
- driver first inverter at 2× L: −1.1 µA but PCE −0.8 pt (slower turn-off): not taken;
- pump stopped in active mode (its pumping nodes held at VOUT): also removes a 3.32 V drain-to-substrate stress.

Kit cell, tt 27 °C, 3.0 V: 12.6 µA, 7.65 %.

## Mode control

Trip on VOUT (DC sweep of `hybrid_mode` alone): 1.18–1.40 V rising over 5 MOS corners × −40/27/125 °C, between
the passive Vout at A = 1.5 V (1.06–1.15 V) and at 2.0 V (1.44–1.52 V); fall-back 1.08–1.28 V. The study's
speed-up cap passed the ripple peaks to the detector: at ff/wcs −40 °C, 1.5 V, the mode went active, Vout fell to
1.04 V (above the study's 1.02 V fall-back) and stayed: PCE 54.5 % against the plain cell's 61.9 %. Without the cap
and with the narrower hysteresis the same point stays passive (61.0 %, plain 61.8 %).

Observed, open: at ss −40 °C, A = 1.0 V (Vout 0.53 V, below the devices' threshold) the mode logic's output
floats to VOUT (`mode` reads 1.07); nothing runs (0.075 µA) and PCE is 0.7–1.2 pt below the plain cell, inside
the −2 pt row. A defined pull-down of ENA at low VOUT is the follow-up (XPD, measured in the next section).

## Start-up at 1.0 V after extraction: the pump, not the mode control (measured, open)

The extracted C-only core of the current layout (`python -m aver_rect.layout extract --block hybrid`, run through
the kit's bench: `python -m aver_rect run --block hybrid --temps 27 --cell build/layout/hybrid/pex_c/hybrid/hybrid_c_sim.spice`)
settles at Vout 0.218 V at A = 1.0 V, tt 27 °C (PCE 21.5 %, the plain cell 66.3 %), with −6.9 µA of auxiliary
current (the core feeds VOUT through VA). Study decks (ngspice, the bench's drive and load, T/60, from 0 V, waves of
every mode-control, bias and pump node) on the extracted netlist and on the schematic:

- **The first node that goes wrong is VH, the pump's output.** On the schematic VH is 0.5 V after 0.1 µs and
  1.5 V after 0.6 µs, ahead of VOUT; extracted it stays at VOUT (0.005 V at 0.1 µs, 0.20 V at 8 µs), PEN with it,
  so the NMOS pass switches never conduct, the main switches' gates float (GN1 0.52–0.84 V while VOUT is 0.22 V)
  and the bridge barely rectifies.
- **Cause: the pumping nodes' own capacitance.** Each of P1 Q1 P2 Q2 carries 33–35 fF extracted (P1: 10.9 fF to
  Q1, its antiphase partner, 8.9 fF to VA, 6.7 fF to VSS) against its 20 fF pump cap, so it swings 30 % of X
  (measured ±0.15 V for ±0.5 V on X; hand analysis section 8 gives 0.31), below what the cross-coupled stages need
  to conduct. The schematic node swings ~0.8 of X.
- **Proof both ways** (tt 27 °C, 1.0 V, 4–8 µs): extracted netlist with ENA = EN2 = 0 and ENAB = EN2B = VOUT
  forced by ideal sources: Vout 0.257 V, PCE 25.9 % (no start: the mode control is not the cause); extracted netlist
  with only the 66 coupling caps of the four pumping nodes removed: Vout 0.609 V, PCE 63.9 %, mode 0.002 (starts);
  schematic with 14 fF to VSS on each pumping node and 11 / 7 fF between P1-Q1 / P2-Q2: Vout 0.188 V, PCE 17.6 %
  (the extracted failure reproduced).
- The same dead pump costs the extracted cell at 1.5 V: VH = PEN ≈ 1.0 V, below VOUT (1.10 V); only the PMOS pass
  switches (gate EN2 = 0) carry the passive drive: PCE 65.3 % against the plain cell's 67.7 % (−2.36 pt, below the
  −2 pt row). The ENA reading of 0.71 at 1.0 V is a consequence: at VOUT 0.22 V every node driven only by
  sub-threshold devices sits where the RF coupling puts it (ENA 0.16 V, EN2 0.21 V, KG 0.10 V).

Pump fixes tried, each measured:

| change | extracted, tt 27 °C, 1.0 V | extracted, 1.5 V | schematic (kit) | verdict |
|---|---|---|---|---|
| pump caps 10 µm (150 fF), clamp as is, XPD (below) | 64.97 %, dpce −1.36 pt, t90 2.94 µs | 66.42 %, −1.33 pt | tt 27 °C: 1.0 V −1.72 pt, 1.5 V −4.12 pt (aux 1.19 µA: the pump's current into its clamps), 3.0 V stress 2.86 V | starts the drawn cell; fails the −2 pt row on the schematic; extracted 2.0 V stress 3.317 V (VH 3.09 V) |
| 10 µm, absolute clamp 8× wider, XPD, cap D-VOUT | 63.4 %, −2.95 pt (drift 1.6 %, re-run not finished) | 65.68 %, −2.07 pt | tt 1.5 V −5.51 pt (the wide clamp dumps ~2.4 µA to VSS), 3.0 V stress 3.44 V | no |
| 6 µm (55 fF), clamp 3× wider, XPD, cap D-VOUT | Vout 0.218 V, PCE 21.6 % (study deck; VH 0.6 V, PEN stuck at VOUT) | — | 3.0 V stress 3.31 V (tt), 3.19 V (ff −40 °C) | no |

A pump strong enough to start the drawn cell delivers µA into its clamps on the schematic, where its nodes swing
fully: −4.1 pt at 1.5 V with the clamp as drawn, −5.5 pt with the clamp widened to hold VH; and with the clamp as
drawn the extracted VH reached 3.09 V (3.317 V on the pass switches at 2.0 V, while the mode cycled through the
comparators' own problem). A smaller pump does not start the extracted cell. The 3.0 V start-up stress of rows 2
and 3 comes from the cap D-VOUT, which delays the trip (below): the 10 µm pump without it reads 2.86 V. What is left: the pumping nodes' own C in the layout (below ~6 fF for 3.6 µm caps, hand
analysis section 8; moving the pump caps into their own caps item between the pump's rings made it 44–52 fF), or a
pump that stops pumping at its target (hold switches driven by a VH level detector) instead of clamping, which
removes both the clamp loss and the start-up overshoot.

Mode control (the brief's hypothesis), measured on its own:

- XPD (hybrid_mode, NMOS 0.3/40 µm, drain ENA, gate PEN): holds ENA at 0 wherever the pump runs. Schematic short
  form (tt 27 °C, ss/bcs 125 °C, ff/wcs −40 °C, every amplitude): every row passes, dpce −0.50 / −0.65 / −0.50 pt
  at 1.0 V, −0.82 / −0.93 / −0.72 pt at 1.5 V, stress ≤ 2.90 V, ss/bcs 125 °C still hands over at 2.0 V (mode 0.999);
  rising trip 1.22–1.43 V (slow ramp of the cell, PEN at the pump's level; 1.19–1.42 V without it), fall-back
  unchanged. Cold (−40 °C, every amplitude; the cell without XPD in brackets, same run form): ss/typ 1.0 V mode
  0.001 (1.076), dpce −0.54 pt (−0.91); ff/wcs/typ, /bcs, /wcs 1.5 V mode 0.001 / 0.000 / 0.087 (0.001 / 0.000 /
  0.391), dpce −0.72 / −0.75 / −0.88 pt (−0.75 / −0.78 / −0.41); stress ≤ 2.87 V. Extracted it costs 1.5 V: PCE 61.7 % (−5.9 pt; 61.7–62.2 % with XPD in either ring or gated by KG):
  its 12 µm² gate loads PEN, which in the dead-pump layout is only held by coupling (PEN 0.87 V instead of 1.0 V).
  With the 10 µm pump running it costs nothing (first row). Not in the cell until the pump runs when drawn;
  kept as `docs/design/hybrid/xpd.patch` (cells and floorplan row, `git apply`).
- A cap D-VOUT (150 fF) against D's lag in a fast start-up: not taken. With D held up the trip waits for S (the
  divider's ~1 µs); at 3.0 V the pump runs on while X / Y still dip below 0: pass switches 3.312 V at ss −40 °C
  (2.80 V without the cap; XPD alone: 2.80 V).

## Simulation cost

Passive points (1.0, 1.5 V) at the plain cell's T/60, 13–17 s CPU; active points need T/200 with gear (T/100 and
T/150 lost the step at the comparator edges at ff/wcs −40 °C, 3.0 V), 45–72 s CPU. A full corner run is 225 points,
about 2.3 CPU-hours.

## Measured, kit cell (commit of this file), 183 of the 225 row points

Sources: the test's short form (`tests/test_hybrid.py`: tt 27 °C, ss/bcs 125 °C, ff/wcs −40 °C, every amplitude)
and one-point decks of the kit's bench through the kit's engine (`docs/design/hybrid/scripts/pts2.py`) at every
MOS × CAP corner: 3.0 and 2.0 V at −40/27/125 °C, 2.5 V at −40/125 °C, 1.5 and 1.0 V at −40/125 °C; merged by
`scripts/parse_pts.py` + `scripts/merge.py`. Not run: 1.0, 1.5 and 2.5 V at 27 °C outside tt (42 points).
No point failed; 3 were re-simulated by the engine (half step, 3× settle) and passed.

| row | worst | where | limit |
|---|---|---|---|
| pce_typ | 66.90 % | tt 27 °C, 1.5 V | ≥ 50 % |
| pce_corners (whole range) | 55.06 % | ss/bcs −40 °C, 1.0 V | ≥ 40 % |
| pce_active (2.0–3.0 V) | 65.52 % | ss/wcs 125 °C, 2.0 V | ≥ 60 % |
| pce_vs_plain (1.0, 1.5 V) | −1.204 pt | ss/bcs −40 °C, 1.0 V | ≥ −2 pt |
| vout (1.5 V) | 1.061 V | ss/bcs 125 °C | ≥ 1.0 V |
| ripple | 110.4 mV | ff/bcs −40 °C, 3.0 V | ≤ 150 mV |
| startup | 2.01 µs | ss/wcs −40 °C, 1.0 V | ≤ 20 µs |
| aux_current (3.0 V) | 9.05 % (15.23 µA) | ff/wcs −40 °C | ≤ 12 % |
| stress | 2.948 V | ss/wcs 27 °C, 2.0 V | ≤ 3.3 V |

Per amplitude (all points run): 2.0 V PCE 65.5–74.8 % (plain 45.7–59.0 %), 3.0 V 72.3–77.3 % (plain 29.4–42.1 %);
aux at 3.0 V 6.64–9.05 % (10.8–15.2 µA, 45 points). Monte Carlo (30 runs, tt 27 °C, 3.0 V): 30/30, PCE
74.46–75.86 %, aux 7.52–7.82 %. Brief's PMOS-only variant at ff/wcs 27 °C: 54.2 % at 2.0 V, 42.6 % at 3.0 V
(fails the 60 % row).

## Against the layout's parasitics (branch `hybrid-fix`, open)

The layout's wiring (comparator outputs 4-6 fF, switch gates 32-65 fF, driver nodes 10-16 fF, pump nodes
~34 fF) breaks the cells above: lumped on the schematic at the extracted values, tt 27 °C, PCE 26.7 % at 2.0 V
(extracted netlists: 29.6 % C-only, 26.6 % R+C), 45.5 % at 3.0 V, 16.7 % at 1.0 V (the pump loses its boost).
`docs/design/hybrid/hfix/` holds the parasitic-aware check, the measured cause, a candidate (faster comparator,
NAND / NOR drivers, larger pump caps) and its corner figures: it does not pass every row with the brief's
lumped values (2.0 V PCE and the 3.0 V auxiliary current fail), and the signed-off cells fail even with
lean gate and driver wiring; the 12 % auxiliary row needs the switch gates' and driver nodes' wiring cut in the
layout (hand analysis section 8: their charge alone is ~11 % of the input power at 3.0 V with 65 fF per gate).
