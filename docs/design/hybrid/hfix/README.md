# Hybrid rectifier against the layout's parasitics (branch `hybrid-fix`): study, candidate, open

Not signed off, not in `cells/`: the candidate here does not pass every frozen row with the layout's capacitance
lumped on the schematic, so the kit's cells, layout and tests are unchanged. What is here: the parasitic-aware
check, what it measured on the signed-off cells and on the candidate, and what the layout must deliver.

## The check (scripts/)

`scripts/mkcell.py VARIANT_DIR OUT.spice [--par] [--meter] [--scale=S] [--gw=FF] [--dn=FF]` flattens a set of
hybrid sub-cells (a copy of `cells/hybrid_*.spice`, with the candidate's files from `cells/` here copied over it)
into one study cell whose core is `<OUT>_core`, so the kit runs it (`python -m aver_rect run --block hybrid
--cell OUT.spice`). `--par` adds lumped capacitors at the layout's extracted values
(`/work/wt-hlayout/build/layout/hybrid/pex_c`, `pex_rc`; per-net totals from `scripts/capsum.py`):

| net | lumped C | extraction (C-only / R+C) |
|---|---|---|
| DN1 DN2 EP1 EP2 (comparator outputs) | 6 fF to VSS | 3.8-4.0 / 5-6 fF |
| GN1 GN2 GP1 GP2 (switch gates) | 65 fF: 8 fF to the opposite RF node, 4 fF to its own, 53 fF to VSS | 32-41 / 51-65 fF |
| X, Y | 260 fF to VSS | 260 fF to VSS of 410-430 (the rest is the coupling cap's own plate) |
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

