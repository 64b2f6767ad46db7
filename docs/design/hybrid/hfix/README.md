# Hybrid rectifier against the layout's parasitics (branch `hybrid-fix`): study, candidate, open

Not signed off, not in `cells/`: the candidate here does not pass every frozen row with the layout's capacitance
lumped on the schematic, so the kit's cells, layout and tests are unchanged. What is here: the parasitic-aware
check, what it measured on the signed-off cells and on the candidate, and what the layout must deliver.

## The check (scripts/)

`scripts/mkcell.py VARIANT_DIR OUT.spice [--par] [--meter] [--scale=S] [--gw=FF] [--dn=FF]` flattens a set of
hybrid sub-cells (a copy of `cells/hybrid_*.spice`, with the candidate's files from `cells/` here copied over it)
into one study cell whose core is `<OUT>_core`, so the kit runs it (`python -m aver_rect run --block hybrid
--cell OUT.spice`). `--par` adds lumped capacitors at the layout's extracted values
(`build/layout/hybrid/pex_c`, `pex_rc` of the layout at commit 29682f8; per-net totals from `scripts/capsum.py`):

| net | lumped C | extraction (C-only / R+C) |
|---|---|---|
| DN1 DN2 EP1 EP2 (comparator outputs) | 6 fF to VSS | 3.8-4.0 / 5-6 fF |
| GN1 GN2 GP1 GP2 (switch gates) | 65 fF: 8 fF to the opposite RF node, 4 fF to its own, 53 fF to VSS | 32-41 / 51-65 fF |
| X, Y | 260 fF to VSS | 255-260 fF to VSS of 407-427 in all (112 fF of the rest couples to RFP / RFN, beside the 40 pF cap) |
| VOUT | 210 fF | 209 fF to VSS |
| VBN / VBP | 35 / 55 fF | 50 / 80 fF (wiring only) |
| driver nodes N1, N2 (K), OP, ON (each driver) | 15, 16, 8-12, 4 fF | 10-14, 11-14, 9-12, 2-4 fF |
| pump nodes P1 Q1 P2 Q2 | 30 fF to VSS | 33-35 fF (VSS, wells, P-Q, PEN) |

`--gw` / `--dn` set the gate and driver-node wiring to a layout target; `--meter` puts each auxiliary group on
its own 0 V source. `scripts/pt.py CELL corner:temp:amp ...` runs one-point decks (the kit bench's drive, load,
timing, PCE / aux measures, res corner honoured; the plain cell left out) and prints each group's current;
`scripts/edge.py` reads a point's waveform and prints each switch edge against the zero crossing that should
trigger it. `scripts/sweep.sh` runs the kit over the brief's corner list.

The check reproduces the collapse of the signed-off cells: tt 27 C, A = 2.0 V: 71.29 % schematic, **26.69 %**
(Vout 1.184 V) with the lumped C, against 29.6 % / 26.6 % from the extracted C-only / R+C netlists.

## Cause, measured (signed-off cells, lumped C, tt 27 C, `edge.py`)

| edge, A = 3.0 V | schematic | lumped layout C |
|---|---|---|
| NMOS turn-off after X crosses 0 | +1.7 ns | **+7.8 ns** (D reaches 0.9 V at +5.0 ns) |
| NMOS turn-on after X crosses 0 | +2.9 ns | +5.2 ns |
| PMOS turn-off after X crosses VOUT | -0.4 ns | +4.3 ns |
| PMOS turn-on | +3.8 ns | +6.0 ns |

* D slews at 3·I0 − I_MI ≈ 2·I0 onto ~10 fF: 0.15 V/ns at 3.0 V (I0 ~0.45 µA). The first inverter's trip is
  not 0.45 V as the cell comment said but ~0.9-1.0 V at Vout 2.1-2.4 V (square law: 0.6/0.45 against 0.4/0.4
  with K'n/K'p = 3.6), so D needs ~5 ns; the inverter then follows the slow ramp (~1.6 ns) and the driver's
  wired nodes add ~1.2 ns. At 2.0 V I0 is ~0.26 µA: the delay exceeds the window, Vout falls, I0 falls.
* Turn-on: D must fall from VOUT to that trip through MI against the load; with the layout C it is 2-3 ns later.
* Current: the drivers' supply current at 3.0 V rises from 9.1 µA (schematic) to 18.6 µA (lumped C, and at a
  lower Vout): the switch gates' and driver nodes' wiring charged from VOUT every period.
* Not the active mode only: the **pump's nodes** (flying caps 3.6 x 3.6 µm ≈ 20 fF against ~34 fF of parasitic
  each) lose most of their boost. Signed-off cells, lumped C, tt 27 C: A = 1.0 V **16.7 %** (Vout 0.185 V;
  plain cell 66.3 %), A = 1.5 V 60.75 % (plain 67.7 %: −7 pt); the same without the pump nodes' 30 fF: 64.9 %,
  67.2 %. The layout engineer's extracted point was at 2.0 V only, where the pump is off.

## Candidate (cells/ here), each change

| cell | device | before | candidate | why |
|---|---|---|---|---|
| hybrid_bias | XRB | rhigh 930 µm | 465 µm | I0 doubled (0.52 µA at Vout 1.45 V) |
| hybrid_bias | XMB1 XMB3 XMB4 XMPD | 0.5 µm wide | 1 µm | match the doubled inputs, same ready delay |
| hybrid_cmpn | XMI | 0.5/0.45 | 1/0.45 | more current at turn-on (same ratio to MB1) |
| hybrid_cmpn | XML | 1.5/0.4 (3·I0) | 8/0.4 ng=2 (8·I0) | slew 7·I0, trip −n·Ut·ln 8 ≈ −75 mV (earlier) |
| hybrid_cmpp | XMIP, XMLN | 0.5/0.4, 1.5/0.45 | 1/0.4, 8/0.45 ng=2 | as hybrid_cmpn |
| hybrid_drvn/drvp | whole driver | inverter, inverter, output with series enables (8 devices) | inverter (2x), NAND(N1,EN) for the output PMOS, NOR(N1,ENB) for the output NMOS, output pair without series devices (12 devices) | half the output gate area for the same drive, break-before-make by construction (no output crowbar) |
| hybrid_core | driver instances | `IN G VA VSS EN2 EN2B` | `IN G VA VSS EN2 EN2B K` | the drivers' pins (K unused) |
| hybrid_pump | XC1P XC1Q XC2P XC2Q | 3.6 x 3.6 µm | 10 x 10 µm | boost against ~34 fF per node |

Tried and dropped (study decks, lumped C, tt 27 C, A = 2.0 / 3.0 V PCE): positive feedback from the first
inverter onto D (22 / 36 %, hysteresis delays turn-on); first inverter skewed low (the turn-on swing grows);
load ratio 6-8 alone (33-43 / 62 %); inputs and loads 4x wider (27 / 61 %); a load switched by the driver's
state, 8·I0 while on and 2·I0 while off (58 / 63 %, but it is anti-hysteresis: the trips sit the wrong way round,
the switch chatters in the ~50 mV between them and the schematic lost its time step at 3.0 V); a β-multiplier
bias independent of Vout (52-54 % at 2.0 V: the comparator is no longer what limits there).

## Results

See the tables below (filled from the kit's runs of `scripts/sweep.sh`); the layout-target rows (`--gw=20
--dn=5`: 20 fF on each switch gate, 5 fF on each driver node) say what the layout has to deliver.

### Signed-off cells (`cells/`), one-point study decks (`scripts/pt.py`), 27 °C unless named

| point | schematic | lumped layout C | lumped C, gates 20 fF and driver nodes 5 fF |
|---|---|---|---|
| tt, A = 1.0 V | (plain 66.3 %) | 16.69 %, Vout 0.185 V (pump nodes without C: 64.93 %) | |
| tt, A = 1.5 V | (plain 67.7 %) | 60.75 % (pump nodes without C: 67.20 %) | |
| tt, A = 2.0 V | 71.29 %, Vout 1.541 V, aux 5.14 % | 26.69 %, Vout 1.184 V, mode 0.20 (falls back) | 23.26 % |
| tt, A = 3.0 V | 75.62 %, aux 7.64 % (12.6 µA) | 45.52 %, aux 9.26 % (21.7 µA; drivers 18.6 µA) | 58.67 %, aux 8.08 % |
| ss/bcs 125 °C, A = 2.0 V | | 51.87 %, passive (mode 0.01) | |
| ss/bcs 125 °C, A = 2.5 V | | 28.29 % | |
| ff/wcs/bcs −40 °C, A = 3.0 V (res_bcs) | 76.36 %, aux 9.30 % (15.7 µA) | 55.39 %, aux 12.88 % (27.1 µA) | |

### Candidate, kit runs with the lumped layout C

`scripts/sweep.sh build/study/h17p.spice` (`mkcell.py` of the candidate with `--par`); the kit holds rhigh at
res_typ, so the res part of a corner name is not applied in these runs. The tt 2.5 / 3.0 V points of the first
run were killed from outside (ngspice exit −15); `kit_h17p_27b` is the rerun.

| cell | corner | T (°C) | A (V) | PCE (%) | Vout (V) | dPCE (pt) | ripple (mV) | start-up (µs) | aux (%) | I_aux (µA) | mode | stress (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lumped C | tt/typ/typ | 27 | 1 | 64.8 | 0.609 | -1.52 | 15 | 1.72 | 0.23 | 0.1 | 0.00 | 1.93 |
| lumped C | tt/typ/typ | 27 | 1.5 | 65.6 | 1.102 | -2.11 | 37 | 0.50 | 1.06 | 0.9 | 0.00 | 2.87 |
| lumped C | tt/typ/typ | 27 | 2 | 52.8 | 1.384 | -0.76 | 62 | 0.24 | 11.54 | 15.2 | 1.00 | 2.69 |
| lumped C | tt/typ/typ | 27 | 2.5 | 59.5 | 1.896 | +16.81 | 78 | 0.24 | 14.12 | 22.5 | 1.00 | 2.57 |
| lumped C | tt/typ/typ | 27 | 3 | 60.3 | 2.347 | +24.78 | 98 | 0.24 | 15.92 | 31.0 | 1.00 | 2.93 |
| lumped C | ff/wcs/bcs | -40 | 1 | 70.9 | 0.682 | -1.04 | 15 | 1.13 | 0.25 | 0.1 | 0.00 | 2.04 |
| lumped C | ff/wcs/bcs | -40 | 1.5 | 59.6 | 1.132 | -2.21 | 41 | 0.39 | 1.21 | 1.2 | 0.00 | 2.88 |
| lumped C | ff/wcs/bcs | -40 | 2 | 59.3 | 1.518 | +13.66 | 62 | 0.24 | 12.93 | 16.6 | 1.00 | 2.13 |
| lumped C | ff/wcs/bcs | -40 | 2.5 | 62.8 | 2.006 | +27.23 | 79 | 0.28 | 15.56 | 24.9 | 1.00 | 2.55 |
| lumped C | ff/wcs/bcs | -40 | 3 | 62.2 | 2.454 | +32.78 | 101 | 0.24 | 18.01 | 35.6 | 1.00 | 2.78 |
| lumped C | fs/typ/typ | -40 | 1 | 60.9 | 0.584 | -1.63 | 14 | 1.42 | 0.19 | 0.1 | 0.00 | 1.98 |
| lumped C | fs/typ/typ | -40 | 1.5 | 63.8 | 1.121 | -1.85 | 35 | 0.42 | 1.00 | 0.9 | 0.00 | 2.98 |
| lumped C | fs/typ/typ | -40 | 2 | 52.9 | 1.426 | +2.85 | 72 | 0.24 | 11.05 | 14.9 | 1.00 | 2.36 |
| lumped C | fs/typ/typ | -40 | 2.5 | 61.7 | 1.955 | +22.35 | 79 | 0.24 | 14.06 | 22.3 | 1.00 | 2.51 |
| lumped C | fs/typ/typ | -40 | 3 | 62.3 | 2.408 | +29.77 | 97 | 0.28 | 16.03 | 31.0 | 1.00 | 2.88 |
| lumped C | sf/typ/typ | -40 | 1 | 66.3 | 0.624 | -1.68 | 15 | 3.27 | 0.18 | 0.1 | 0.00 | 1.85 |
| lumped C | sf/typ/typ | -40 | 1.5 | 67.0 | 1.135 | -1.54 | 41 | 0.46 | 1.00 | 0.9 | 0.00 | 2.88 |
| lumped C | sf/typ/typ | -40 | 2 | 55.9 | 1.457 | +3.77 | 70 | 0.24 | 11.83 | 15.5 | 1.00 | 2.41 |
| lumped C | sf/typ/typ | -40 | 2.5 | 62.6 | 1.974 | +21.78 | 84 | 0.24 | 14.51 | 22.9 | 1.00 | 2.57 |
| lumped C | sf/typ/typ | -40 | 3 | 62.9 | 2.428 | +29.18 | 106 | 0.24 | 16.60 | 32.1 | 1.00 | 2.93 |
| lumped C | ss/wcs/wcs | -40 | 1 | 51.1 | 0.485 | -5.27 | 12 | 4.30 | -0.15 | -0.1 | 1.12 | 1.80 |
| lumped C | ss/wcs/wcs | -40 | 1.5 | 69.7 | 1.125 | -1.66 | 30 | 0.57 | 0.89 | 0.7 | 0.00 | 3.03 |
| lumped C | ss/wcs/wcs | -40 | 2 | 43.4 | 1.314 | -12.74 | 68 | 0.24 | 8.82 | 13.4 | 1.00 | 2.77 |
| lumped C | ss/wcs/wcs | -40 | 2.5 | 59.9 | 1.911 | +15.79 | 73 | 0.28 | 13.08 | 20.9 | 1.00 | 2.65 |
| lumped C | ss/wcs/wcs | -40 | 3 | 61.6 | 2.371 | +25.44 | 85 | 0.31 | 14.75 | 28.4 | 1.00 | 3.09 |
| lumped C | fs/typ/typ | 125 | 1 | 63.2 | 0.600 | -1.88 | 14 | 1.35 | 0.37 | 0.2 | 0.00 | 1.90 |
| lumped C | fs/typ/typ | 125 | 1.5 | 62.5 | 1.055 | -2.77 | 35 | 0.54 | 1.10 | 0.9 | 0.00 | 2.76 |
| lumped C | fs/typ/typ | 125 | 2 | 48.3 | 1.283 | -5.68 | 52 | 0.24 | 11.06 | 14.7 | 1.00 | 3.35 |
| lumped C | fs/typ/typ | 125 | 2.5 | 54.8 | 1.782 | +10.14 | 70 | 0.25 | 13.54 | 22.1 | 1.00 | 2.54 |
| lumped C | fs/typ/typ | 125 | 3 | 56.1 | 2.225 | +18.20 | 89 | 0.24 | 15.04 | 29.9 | 1.00 | 2.84 |
| lumped C | sf/typ/typ | 125 | 1 | 61.8 | 0.588 | -2.04 | 16 | 1.76 | 0.31 | 0.1 | 0.00 | 1.82 |
| lumped C | sf/typ/typ | 125 | 1.5 | 63.5 | 1.060 | -2.44 | 40 | 0.65 | 1.06 | 0.9 | 0.00 | 2.68 |
| lumped C | sf/typ/typ | 125 | 2 | 49.1 | 1.293 | -5.80 | 54 | 0.27 | 11.34 | 15.0 | 0.99 | 3.31 |
| lumped C | sf/typ/typ | 125 | 2.5 | 55.3 | 1.794 | +9.84 | 74 | 0.28 | 13.80 | 22.4 | 1.00 | 2.60 |
| lumped C | sf/typ/typ | 125 | 3 | 56.6 | 2.240 | +17.95 | 95 | 0.24 | 15.30 | 30.3 | 1.00 | 2.83 |
| lumped C | ss/bcs/wcs | 125 | 1 | 56.3 | 0.529 | -2.59 | 15 | 2.20 | 0.24 | 0.1 | 0.00 | 1.81 |
| lumped C | ss/bcs/wcs | 125 | 1.5 | 66.8 | 1.044 | -2.04 | 36 | 0.65 | 0.92 | 0.7 | 0.00 | 2.73 |
| lumped C | ss/bcs/wcs | 125 | 2 |  |  |  |  |  |  |  |  |  | (failed: Vout not settled: drifts 4.08 % between the last two windows)
| lumped C | ss/bcs/wcs | 125 | 2.5 | 53.5 | 1.728 | +4.14 | 76 | 0.25 | 12.74 | 20.6 | 1.00 | 2.53 |
| lumped C | ss/bcs/wcs | 125 | 3 | 55.6 | 2.178 | +13.54 | 94 | 0.24 | 14.12 | 27.6 | 1.00 | 2.89 |

Worst of each frozen row over those 40 points (the same rows' amplitude conditions; 'within' / 'OUTSIDE' its limit):

| row | limit | worst | where | points (not settled or failed) |
|---|---|---|---|---|
| pce_typ | ≥ 50 | 65.6 within | tt/typ/typ 27 °C, 1.5 V | 1 (0) |
| pce_corners | ≥ 40 | 43.4 within | ss/wcs/wcs -40 °C, 2 V | 40 (1) |
| pce_active | ≥ 60 | 43.4 OUTSIDE | ss/wcs/wcs -40 °C, 2 V | 24 (1) |
| pce_vs_plain | ≥ -2 | -5.27 OUTSIDE | ss/wcs/wcs -40 °C, 1 V | 16 (0) |
| vout | ≥ 1 | 1.04 within | ss/bcs/wcs 125 °C, 1.5 V | 8 (0) |
| ripple | ≤ 150 | 106 within | sf/typ/typ -40 °C, 3 V | 40 (1) |
| startup | ≤ 20 | 4.3 within | ss/wcs/wcs -40 °C, 1 V | 40 (1) |
| aux_current | ≤ 12 | 18 OUTSIDE | ff/wcs/bcs -40 °C, 3 V | 8 (0) |
| stress | ≤ 3.3 | 3.35 OUTSIDE | fs/typ/typ 125 °C, 2 V | 40 (1) |

### Candidate, kit runs without parasitics (`scripts/sweep.sh build/study/h17s.spice`)

| cell | corner | T (°C) | A (V) | PCE (%) | Vout (V) | dPCE (pt) | ripple (mV) | start-up (µs) | aux (%) | I_aux (µA) | mode | stress (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt/typ/typ | 27 | 1 | 64.6 | 0.624 | -1.69 | 15 | 1.28 | 0.36 | 0.2 | 0.00 | 2.22 |
| schematic | tt/typ/typ | 27 | 1.5 | 63.6 | 1.114 | -4.18 | 39 | 0.42 | 1.30 | 1.2 | 0.00 | 3.01 |
| schematic | tt/typ/typ | 27 | 2 | 66.9 | 1.531 | +13.38 | 54 | 0.28 | 6.96 | 8.0 | 1.00 | 2.43 |
| schematic | tt/typ/typ | 27 | 2.5 | 68.0 | 1.981 | +25.22 | 75 | 0.28 | 8.55 | 12.5 | 1.00 | 2.85 |
| schematic | tt/typ/typ | 27 | 3 | 67.5 | 2.415 | +31.95 | 95 | 0.24 | 10.36 | 18.6 | 1.00 | 3.21 |
| schematic | ff/wcs/bcs | -40 | 1 | 69.5 | 0.694 | -2.43 | 15 | 0.94 | 0.43 | 0.2 | 0.00 | 2.27 |
| schematic | ff/wcs/bcs | -40 | 1.5 | 57.9 | 1.142 | -3.86 | 43 | 0.32 | 1.40 | 1.4 | 0.00 | 2.96 |
| schematic | ff/wcs/bcs | -40 | 2 | 71.0 | 1.618 | +25.33 | 54 | 0.28 | 7.65 | 8.8 | 1.00 | 2.32 |
| schematic | ff/wcs/bcs | -40 | 2.5 | 70.8 | 2.070 | +35.22 | 75 | 0.28 | 9.77 | 14.3 | 1.00 | 2.77 |
| schematic | ff/wcs/bcs | -40 | 3 | 68.8 | 2.506 | +39.42 | 97 | 0.24 | 12.54 | 22.9 | 1.00 | 2.90 |
| schematic | fs/typ/typ | -40 | 1 | 60.8 | 0.600 | -1.79 | 15 | 1.13 | 0.24 | 0.1 | 0.00 | 2.28 |
| schematic | fs/typ/typ | -40 | 1.5 | 61.9 | 1.133 | -3.71 | 37 | 0.35 | 1.20 | 1.1 | 0.00 | 3.09 |
| schematic | fs/typ/typ | -40 | 2 | 70.2 | 1.585 | +20.06 | 55 | 0.28 | 6.61 | 7.5 | 1.00 | 2.59 |
| schematic | fs/typ/typ | -40 | 2.5 | 70.9 | 2.041 | +31.58 | 73 | 0.31 | 8.41 | 12.1 | 1.00 | 2.76 |
| schematic | fs/typ/typ | -40 | 3 | 69.7 | 2.476 | +37.23 | 93 | 0.24 | 10.52 | 18.7 | 1.00 | 3.09 |
| schematic | sf/typ/typ | -40 | 1 | 67.1 | 0.642 | -0.89 | 16 | 1.42 | 0.26 | 0.1 | 0.01 | 2.26 |
| schematic | sf/typ/typ | -40 | 1.5 | 64.7 | 1.146 | -3.89 | 43 | 0.39 | 1.37 | 1.2 | 0.00 | 3.06 |
| schematic | sf/typ/typ | -40 | 2 | 70.8 | 1.596 | +18.62 | 58 | 0.28 | 6.93 | 7.8 | 1.00 | 2.47 |
| schematic | sf/typ/typ | -40 | 2.5 | 71.4 | 2.052 | +30.58 | 80 | 0.28 | 8.66 | 12.5 | 1.00 | 2.85 |
| schematic | sf/typ/typ | -40 | 3 | 70.0 | 2.489 | +36.36 | 102 | 0.24 | 10.88 | 19.3 | 1.00 | 3.22 |
| schematic | ss/wcs/wcs | -40 | 1 | 55.2 | 0.532 | -1.09 | 13 | 1.90 | 0.34 | 0.2 | 1.21 | 2.23 |
| schematic | ss/wcs/wcs | -40 | 1.5 | 67.3 | 1.136 | -4.12 | 31 | 0.50 | 1.25 | 1.1 | 0.00 | 3.22 |
| schematic | ss/wcs/wcs | -40 | 2 | 68.4 | 1.555 | +12.25 | 49 | 0.31 | 6.03 | 6.9 | 1.00 | 2.83 |
| schematic | ss/wcs/wcs | -40 | 2.5 | 70.3 | 2.018 | +26.23 | 64 | 0.32 | 7.52 | 10.8 | 1.00 | 2.92 |
| schematic | ss/wcs/wcs | -40 | 3 | 69.7 | 2.454 | +33.52 | 80 | 0.31 | 9.13 | 16.1 | 1.00 | 3.38 |
| schematic | fs/typ/typ | 125 | 1 | 62.2 | 0.612 | -2.89 | 14 | 1.13 | 0.52 | 0.3 | 0.00 | 2.13 |
| schematic | fs/typ/typ | 125 | 1.5 | 60.8 | 1.067 | -4.47 | 36 | 0.50 | 1.26 | 1.1 | 0.00 | 2.88 |
| schematic | fs/typ/typ | 125 | 2 | 61.0 | 1.438 | +6.95 | 49 | 0.32 | 7.22 | 8.6 | 1.00 | 3.44 |
| schematic | fs/typ/typ | 125 | 2.5 | 62.8 | 1.877 | +18.10 | 69 | 0.28 | 8.65 | 13.0 | 1.00 | 2.80 |
| schematic | fs/typ/typ | 125 | 3 | 62.8 | 2.301 | +24.93 | 88 | 0.24 | 10.10 | 18.5 | 1.00 | 2.88 |
| schematic | sf/typ/typ | 125 | 1 | 61.6 | 0.602 | -2.19 | 16 | 1.39 | 0.48 | 0.2 | 0.00 | 2.09 |
| schematic | sf/typ/typ | 125 | 1.5 | 61.5 | 1.071 | -4.39 | 42 | 0.57 | 1.29 | 1.1 | 0.00 | 2.85 |
| schematic | sf/typ/typ | 125 | 2 | 61.2 | 1.439 | +6.32 | 52 | 0.39 | 7.42 | 8.8 | 1.00 | 3.41 |
| schematic | sf/typ/typ | 125 | 2.5 | 63.0 | 1.882 | +17.58 | 74 | 0.28 | 8.81 | 13.2 | 1.00 | 2.89 |
| schematic | sf/typ/typ | 125 | 3 | 63.0 | 2.308 | +24.40 | 95 | 0.24 | 10.28 | 18.8 | 1.00 | 3.06 |
| schematic | ss/bcs/wcs | 125 | 1 | 57.2 | 0.548 | -1.63 | 14 | 1.42 | 0.36 | 0.2 | 0.01 | 2.14 |
| schematic | ss/bcs/wcs | 125 | 1.5 | 64.7 | 1.057 | -4.15 | 37 | 0.54 | 1.19 | 1.0 | 0.00 | 2.96 |
| schematic | ss/bcs/wcs | 125 | 2 | 60.1 | 1.402 | +1.09 | 52 | 0.32 | 6.73 | 7.9 | 1.00 | 3.53 |
| schematic | ss/bcs/wcs | 125 | 2.5 | 62.6 | 1.847 | +13.19 | 73 | 0.28 | 8.00 | 11.9 | 1.00 | 2.86 |
| schematic | ss/bcs/wcs | 125 | 3 | 63.0 | 2.269 | +20.86 | 93 | 0.24 | 9.12 | 16.5 | 1.00 | 3.25 |

Worst of each frozen row over those 45 points:

| row | limit | worst | where | points (not settled or failed) |
|---|---|---|---|---|
| pce_typ | ≥ 50 | 63.6 within | tt/typ/typ 27 °C, 1.5 V | 1 (0) |
| pce_corners | ≥ 40 | 55.2 within | ss/wcs/wcs -40 °C, 1 V | 40 (0) |
| pce_active | ≥ 60 | 60.1 within | ss/bcs/wcs 125 °C, 2 V | 24 (0) |
| pce_vs_plain | ≥ -2 | -4.47 OUTSIDE | fs/typ/typ 125 °C, 1.5 V | 16 (0) |
| vout | ≥ 1 | 1.06 within | ss/bcs/wcs 125 °C, 1.5 V | 8 (0) |
| ripple | ≤ 150 | 102 within | sf/typ/typ -40 °C, 3 V | 40 (0) |
| startup | ≤ 20 | 1.9 within | ss/wcs/wcs -40 °C, 1 V | 40 (0) |
| aux_current | ≤ 12 | 12.5 OUTSIDE | ff/wcs/bcs -40 °C, 3 V | 8 (0) |
| stress | ≤ 3.3 | 3.53 OUTSIDE | ss/bcs/wcs 125 °C, 2 V | 40 (0) |

### Candidate, one-point study decks (`scripts/pt.py`, res corner applied), 27 °C unless named

| point | schematic | lumped layout C | lumped C, gates 20 fF and driver nodes 5 fF |
|---|---|---|---|
| tt, A = 2.0 V | 69.11 %, aux 7.24 % | 54.96 %, aux 12.04 % (drivers 11.8 µA) | 63.11 %, aux 8.88 % (drivers 6.7 µA) |
| tt, A = 3.0 V | 68.56 %, aux 10.61 % (18.9 µA) | 61.27 %, aux 16.21 % (drivers 23.8 µA) | 65.63 %, aux 12.46 % (drivers 15.2 µA) |
| ff/wcs/bcs −40 °C, A = 3.0 V (res_bcs) | | | 65.24 %, aux 14.82 % (28.0 µA: drivers 19.3, comparators 4.2, bias 2.8, mode 1.0, pump 0.7) |
| ss/bcs/wcs 125 °C, A = 2.0 V | | | 53.53 %, aux 7.39 % |
| ss/wcs/wcs −40 °C, A = 2.0 V | | | 54.43 %, aux 6.41 % |
| ss/bcs/wcs 125 °C, A = 2.5 V | | | 60.18 %, aux 9.12 % |
| fs 125 °C, A = 3.0 V | | | 60.41 %, aux 11.74 % |
| ss/wcs/wcs −40 °C, A = 1.0 V | 55.48 % (pump 7 µm caps) | 45.12 % (pump 10 µm); 13.40 % with 7 µm caps | |

(tt 2.0 / 3.0 V schematic and lumped-C rows: the candidate with 3.6 µm pump caps, the pump is off there; the
lean-wiring rows at tt with 7 µm caps, the others with 10 µm.)

## What this says, and what is open

* The comparator is no longer the limit in the candidate (turn-off at 3.0 V now 0.8 ns after X crosses 0 and
  the PMOS's 1.0 ns before it, lumped C, tt); at 2.0 V the turn-off is still ~3.3 ns late and the turn-on 6.8-7.7
  ns late (X must reach the −75 mV trip; D falls from VOUT; the driver chain at Vout 1.45 V takes ~1.7 ns).
* The auxiliary row at 3.0 V cannot pass with the brief's lumped values: the switch gates' 65 fF of wiring and
  the drivers' wired nodes are charged from VOUT once per period; with only the gates and driver nodes cut to
  20 / 5 fF the candidate reaches 12.46 % at tt and 14.8 % at ff/wcs/bcs −40 °C, where its bias and comparators
  (I0 grows with Vout, RB halved) take 7 µA. The layout has to put each driver next to its switch (the gate wire
  is the largest single term) and keep the driver's internal nodes local; the circuit then needs a bias that does
  not grow with Vout (a β-multiplier was tried in the study, I0 ~0.4-0.9 µA: 51.9-53.7 % at 2.0 V, tt, lumped C, against 55.0 %; not swept).
* The signed-off cells do not recover with lean wiring alone (2.0 V: 23.3 %), so the comparator change is needed
  too; but the candidate with lean wiring still misses 60 % at 2.0 V at the slow corners (53.5 % ss/bcs 125 °C,
  54.4 % ss/wcs −40 °C): the 2.0 V hand-over point (Vout ~1.3-1.45 V) needs a faster turn-on than a trip
  comparator gives there.
* Without parasitics the candidate holds 60.1-71.4 % at 2.0-3.0 V but its auxiliary current reaches 12.54 % at
  ff/wcs/bcs −40 °C, 3.0 V (the signed-off cells: 9.30 %): bias and comparators cost what the speed needs.
* The pump: its nodes' ~34 fF must be answered (larger flying caps or a compact pump layout). 10 µm caps recover
  1.0 V at tt (64.8 %) but cost ~1.6 pt at 1.5 V against 7 µm, push the pass switches' stress to 3.35 V at
  fs 125 °C, 2.0 V (lumped C; 3.53 V at ss/bcs 125 °C without parasitics), and without parasitics the 1.5 V
  row falls to −4.47 pt (fs 125 °C): the size has to be set with the layout's own pump-node C (7 µm: tt 1.5 V
  67.24 %, −0.44 pt, lumped C). At ss/wcs −40 °C, 1.0 V the mode control's output floats high at
  Vout ~0.5 V (the open item of REPORT.md) and kills the pump: it fails with any pump size under lumped C.
* Not done: layout of the candidate (it does not pass), its extraction, Monte Carlo, the 2.0 V hand-over at
  ss/bcs 125 °C (the mode toggles: not settled).
* Pump caps 7 µm, kit runs at 125 °C (fs/typ, ss/bcs; `kit_h16p_125`, `kit_h16s_125`): lumped C, 1.5 V dpce
  −1.16 / −0.81 pt, 1.0 V −1.53 / −3.80 pt, stress ≤ 3.07 V; without parasitics 1.5 V −2.76 / −2.58 pt,
  stress 3.31 V (XTN / XTP at ss/bcs 2.0 V). No single flying-cap size passes both the schematic and the lumped C:
  the pump has to be sized against the layout's real pump-node C, or its nodes kept short.
