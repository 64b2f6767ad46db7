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
the −2 pt row. A defined pull-down of ENA at low VOUT is the follow-up.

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
