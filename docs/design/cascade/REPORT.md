# Issue 13 — two-stage cascade with a shunt over-voltage limiter (circuit design, standalone ngspice)

Scope: circuit design and simulation only (no layout, no kit integration). All figures below were measured with the
decks in this folder (ngspice 45, IHP SG13G2 open PDK under /opt/pdk, `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`,
`.spiceinit` from the PDK plus `set num_threads=1`). Every number comes from a run folder under `runs/`; the
commands are in "Reproduce" at the end.

## 0. Verdict in one table (isolated p-well, cell `cascade`, 45 corner points per amplitude)

| target | worst measured | limit | verdict |
|---|---|---|---|
| Vout at 1.5 V (min over corners) | 2.122 at ss/bcs 125C | >= 2.0 | PASS |
| Vout at 1.0 V (min over corners) | 1.067 at ss/bcs -40C | >= 1.0 | PASS |
| peak Vout incl. start-up, every A <= 3.0 V | 3.110 at ss/bcs -40C | <= 3.3 | PASS |
| PCE at 1.5 V tt/typ 27 C | 66.777 at tt/typ 27C | >= 60 | PASS |
| PCE at 1.5 V every corner | 60.472 at ff/wcs 125C | >= 55 | PASS |
| PCE at 1.0 V every corner | 55.987 at ss/bcs -40C | >= 50 | PASS |
| start-up t90 at 1.0 V (us) | 8.689 at ss/wcs -40C | <= 20 | PASS |
| ripple up to 1.5 V (mV) | 89.210 at sf/bcs 125C | <= 100 | PASS |
| device stress max of abs Vgs, Vds, Vgd | 3.110 (xlim_xms_vds) at ss/bcs -40C A=3 | <= 3.3 | PASS |
| cap_cmim max abs V | 2.738 (xs2_xccn_vc) at ss/bcs -40C A=3 | <= 3.3 | PASS |
| PCE at 3.0 V (reported) | 3.10 - 7.62 % | report | - |

Everything passes at every one of the 5 MOS x 3 CAP x 3 T points, at res_typ. Extra checks that the brief did not ask
for but that the design depends on (RES corners of the limiter, Monte Carlo, system bench) are in §6-§8.
Margins that are thin: ripple at 1.5 V (89 mV vs 100 mV, sf/bcs/125 C; it is the stages' own ripple on 40 pF, the
limiter lowers it by 2-4 mV through CF), PCE at 1.0 V ss/bcs/-40 C (56.0 % vs 50 %), the lowest limiter trip of a corner
against that corner's Vout at 1.5 V input (ff/res_wcs/-40 C: trip 2.450 V, Vout 2.295 V): see §3.

## 1. Files

| file | what |
|---|---|
| `cells/rect_stage.spice` | `rect_stage RFP RFN VOUT VSS NB`: one differential-drive cross-coupled stage with its 2 x 40 pF coupling caps and its 40 pF output cap (VOUT-VSS); NMOS bulk on its own pin NB |
| `cells/ovlim.spice` | `ovlim VOUT VSS`: shunt over-voltage limiter (transistors, rhigh, rppd, cap_cmim) |
| `cells/cascade.spice` | top `cascade RFP RFN VOUT VSS`: stage 1 + stage 2 (stage-2 NMOS in an isolated p-well, PDK `isolbox` diode) + limiter |
| `cells/cascade_sub.spice` | `cascade_sub RFP RFN VOUT VSS`: same, stage-2 NMOS bulk on the substrate (comparison variant) |
| `study/` | design-study variants only, not deliverables: `casc_nolim*.spice` (no limiter), `rect_stage_nc.spice` + `casc_gnd.spice` (output caps to VSS), `ovlim_v2..v5.spice`, `ovlim_v4b_strongM2.spice` (superseded limiter versions of §3) |
| `gen.py` | deck generator + runner: `pce` (corner transients), `mc` (transient Monte Carlo), `limdc` (limiter DC I-V per MOS x RES x T), `limmc` (limiter DC Monte Carlo) |
| `sysbench.py` | system bench: `iv` (transistor-level cascade I-V vs forced rail), `avg` (averaged cascade + transistor-level stimulator, start-up + 3 pulses at 10 ms), `ic` (all transistor level, one pulse from the steady rail) |
| `run_system.py` | the system campaign (9 corner/temperature cases x 2 amplitudes) |
| `summarize.py`, `report_tables.py`, `make_report.py` (+ `REPORT_head.md`, `REPORT_tail.md`, `report_*.md`) | worst-case tables from the run folders; REPORT.md is assembled from the text parts and the measured tables |
| `run_systl.sh` | the two transistor-level system runs |
| `plot_svg.py`, `plots/*.svg` | rail plots (no matplotlib on this machine: plain SVG) |
| `lvs_iso/make_iso_test.py`, `lvs_iso/lvs_outcomes.txt` | hand-drawn test GDS + CDL to check how the PDK's KLayout LVS extracts an isolated hv NMOS, and the outcomes |
| `tmp/` | exploration scratch (ZTC sweep, early limiter DC sweeps v1-v5, start-up probes, AC check of the divider); the numbers quoted from it in §3 came from these decks; not cleaned |
| `runs/` | logs, decks and results.json of every campaign quoted here (can be deleted): `full_iso`, `full_sub`, `res_iso`, `mc_iso`, `limdc`, `limmc`, `base_iso_nolim` (no limiter, for the limiter's PCE cost), `system/`; `old_full_iso_v4` (superseded limiter v4: start-up overshoot failure quoted in §3, 104 points), `try1`-`try6` (design-iteration transients quoted in §3), `limmc_bad_temp` (a DC MC whose temperature was reset to 27 C by `reset`: invalid, kept only as the reason for the fix in gen.py), `runs_*.log` (campaign console logs) |

The stimulator is used unchanged from `cells/stimulator.spice` (included by absolute path).

## 2. Topology

```
            RFP ──┬────────────── CC1P 40p ── X1 ─┐                 ┌─ X2 ── CC2P 40p ──┬── RFP
                  │                                │ stage 1          │ stage 2           │
            RFN ──┼────────────── CC1N 40p ── Y1 ─┘  (VSS .. MID)     └─ Y2 ── CC2N 40p ──┼── RFN
                  │   stage 1: MN1/MN2 (X1,Y1 -> VSS, bulk VSS), MP1/MP2 (X1,Y1 -> MID, n-well MID)
                  │   stage 2: MN1/MN2 (X2,Y2 -> MID, bulk MID in isolated p-well), MP1/MP2 (X2,Y2 -> VOUT, n-well VOUT)
   CL1 40p: MID-VSS      CL2 40p: VOUT-MID      isolbox: isosub=MID, NWell/nBuLay=VOUT, bn=VSS
   ovlim: VOUT-VSS       (bench: 40 kOhm VOUT-VSS)
```

* Both stages are driven in parallel from RFP/RFN through their own 40 pF coupling caps and sit in series on the DC
  path: stage 2's ground is stage 1's output MID. Each stage's output cap is across its own output (CL1 MID-VSS,
  CL2 VOUT-MID), as in the stand-alone cell.
* Stage sizes unchanged from `cells/rectifier.spice` (NMOS 6u/0.45u ng=2, PMOS 12u/0.4u ng=4, caps 30 x
  29.8u x 29.8u cap_cmim = 40.1 pF typ). Not resized: with the 40 kOhm load each stage carries the single cell's
  current (55 uA at 2.2 V), the single-stage sizing study applies, and every row passes with margin where the sizes
  matter (PCE 60.5-70.7 % at 1.5 V).
* Placement of the stage-2 output cap: I tried both stage output caps to VSS (`casc_gnd`, tt/27 C, 3.0 V): ripple
  1.00 V p-p against 0.57 V with the series placement, so the series placement (each cap across its own stage) stays.
  It also keeps the stage-2 output cap at ≤ 1.62 V.
* Isolated p-well (default): stage-2 NMOS bulk = MID (its own source): no body effect. The p-well is isolated by
  nBuLay + an NWell ring biased at VOUT (the highest potential), modelled by the PDK's `isolbox` diode subcircuit
  (`diodes.lib`, via `cornerDIO.lib dio_tt`) with w=16u l=12u (an estimate of the well around two 6u/0.45u NMOS plus
  their p-tap ring; re-size from the layout).

## 3. The limiter (`cells/ovlim.spice`)

```
 VOUT ─┬─────────────┬──────────────┬──────────────┬─────────────┬──────────────┐
       R1 rhigh 5.1M  CT 1.30p       RP rppd 1.3M   M2 P 0.5/8    CF 1.35p       MS N 60/0.5 (drain)
       │             │              │              │             │              │
       G ────────────┘  M1 gate     D ─────────────┴─ M2/M3 gate E ──────────────┴── MS gate
       R2 rhigh 3.6M  CB 1.64p      M1 N 1/9 (D->VSS)  M3 N 0.5/8 (E->VSS)        MS source VSS
 VSS ──┴─────────────┴──────────────┴──────────────────────────────────────────────┘
```

* Sense: G = 0.4176 x VOUT from an all-rhigh divider (8.7 Mohm, 0.26 uA at 2.3 V). Same resistor type on both
  legs: the ratio does not move with res_bcs/res_wcs or temperature. CT/CB (cap_cmim) form the same ratio at high
  frequency (AC check: 0.4175 DC, 0.4185 typ / 0.4160 bcs / 0.4206 wcs caps at 1-100 MHz, resistor parasitics and
  M1's gate included), so G follows the start-up edge without a slow tail. (With 0.1/0.15 pF caps the resistors'
  own distributed capacitance dominated, G lagged VOUT at start-up and the 3.0 V start-up peaked at 4.35 V at tt/27 C;
  with 28u/33u caps the HF ratio was 0.395 instead of 0.4176 and VOUT crept up with a ~6 us tail.)
* Stage 1: M1 (1u/9u) sinks the current of the rppd pull-up RP. The limiter trips when M1's current reaches
  ~(VOUT - inverter threshold)/RP ≈ 1 uA. M1 is then near its zero-temperature-coefficient point
  (Vgs ≈ 1.1 V; measured ZTC of a 1u/10u hv NMOS: 1.10-1.15 V), and RP is rppd (TC +170 ppm/K): the trip moves
  by at most 75 mV from -40 to 125 C at a fixed MOS/RES corner (ff/res_wcs; 18 mV at tt/res_typ; table below).
  In a first version (v1: rhigh pull-up, M1 in weak inversion, PMOS shunt driven from D) the 1 uA point moved
  0.42 V from -40 to 125 C (tt) and the knee from 1 uA to 1 mA spanned 0.35-1.03 V over the corners.
* Stage 2: a weak, balanced inverter M2/M3 (0.5u/8u each): its threshold ≈ VOUT/2 and its crow-bar current at the
  trip is < 1 uA. A strong PMOS here (4u/0.5u) moved the trip to M2's threshold (0.5 V lower and temperature
  dependent again), and a three-stage version with a PMOS shunt (v5) oscillated (2 V p-p relaxation at 11 MHz).
* Shunt: MS NMOS 60u/0.5u; its gate is driven rail to rail, the knee is vertical: V at 10 uA and V at 2 mA differ
  by ≤ 8 mV at every MOS x RES x T point. CF (1.35 pF, VOUT -> E) couples fast VOUT edges and the 27 MHz ripple onto the shunt
  gate. Measured at 3.0 V input: ripple on VOUT while clamping at tt/27 C 566 mV p-p with a 10u shunt and no CF,
  285 mV with 60u + 0.6 pF, 269 mV final; start-up peak at ss/typ/-40 C 3.338 V with 0.6 pF and the 0.5u/4u inverter
  (v4, failing) -> 3.071 V with 1.35 pF and the 0.5u/8u inverter. The price: at power-up the shunt conducts until D
  has charged through RP, which holds VOUT low for the first ~0.5 us; t90 at 1.0 V grew from 4.3 us (v4) to 8.7 us
  (ss/wcs/-40 C; limit 20 us).
* Below the trip the limiter draws the divider current plus M1's bias: 0.6-1.3 uA at 2.2 V, 0.8-2.1 uA at 2.35 V
  over all MOS x RES x T (table). Its cost, measured as PCE with limiter minus PCE of the same cascade without it
  (`casc_nolim`, same corner points): at most -1.09 points (ff/wcs/125 C, 1.5 V: 60.47 % vs 61.56 %), Vout -5 mV.

Limiter DC I-V (`python3 gen.py limdc --res typ,bcs,wcs`; cell alone, VOUT swept 1.8-3.6 V in 5 mV steps;
"trip" = V at 1 mA):

| MOS | RES | T (C) | I at 2.2 V (uA) | I at 2.35 V (uA) | V at 1 uA | V at 10 uA | V at 1 mA (trip) | V at 2 mA |
|---|---|---|---|---|---|---|---|---|
| ff | bcs | -40 | 0.89 | 1.26 | 2.257 | 2.580 | 2.580 | 2.581 |
| ff | bcs | 27 | 1.04 | 1.46 | 2.178 | 2.570 | 2.575 | 2.575 |
| ff | bcs | 125 | 1.31 | 1.71 | 2.041 | 2.573 | 2.580 | 2.581 |
| ff | typ | -40 | 0.83 | 1.27 | 2.272 | 2.510 | 2.510 | 2.511 |
| ff | typ | 27 | 1.00 | 1.48 | 2.201 | 2.485 | 2.489 | 2.490 |
| ff | typ | 125 | 1.27 | 1.73 | 2.080 | 2.464 | 2.467 | 2.470 |
| ff | wcs | -40 | 0.80 | 1.34 | 2.269 | 2.445 | 2.450 | 2.450 |
| ff | wcs | 27 | 0.99 | 1.55 | 2.203 | 2.415 | 2.415 | 2.416 |
| ff | wcs | 125 | 1.28 | 2.08 | 2.090 | 2.370 | 2.375 | 2.376 |
| fs | bcs | -40 | 0.78 | 1.05 | 2.326 | 2.685 | 2.685 | 2.686 |
| fs | bcs | 27 | 0.92 | 1.22 | 2.247 | 2.680 | 2.684 | 2.685 |
| fs | bcs | 125 | 1.15 | 1.46 | 2.111 | 2.700 | 2.705 | 2.706 |
| fs | typ | -40 | 0.72 | 1.00 | 2.350 | 2.610 | 2.610 | 2.611 |
| fs | typ | 27 | 0.85 | 1.18 | 2.279 | 2.595 | 2.595 | 2.596 |
| fs | typ | 125 | 1.08 | 1.43 | 2.159 | 2.585 | 2.586 | 2.588 |
| fs | wcs | -40 | 0.68 | 0.99 | 2.352 | 2.545 | 2.545 | 2.546 |
| fs | wcs | 27 | 0.81 | 1.19 | 2.285 | 2.520 | 2.520 | 2.521 |
| fs | wcs | 125 | 1.05 | 1.45 | 2.174 | 2.487 | 2.491 | 2.491 |
| sf | bcs | -40 | 0.63 | 0.83 | 2.448 | 2.840 | 2.840 | 2.841 |
| sf | bcs | 27 | 0.76 | 0.97 | 2.365 | 2.842 | 2.845 | 2.846 |
| sf | bcs | 125 | 0.97 | 1.21 | 2.222 | 2.870 | 2.875 | 2.876 |
| sf | typ | -40 | 0.56 | 0.76 | 2.471 | 2.761 | 2.765 | 2.766 |
| sf | typ | 27 | 0.68 | 0.90 | 2.397 | 2.750 | 2.751 | 2.751 |
| sf | typ | 125 | 0.88 | 1.15 | 2.273 | 2.750 | 2.755 | 2.756 |
| sf | wcs | -40 | 0.52 | 0.72 | 2.471 | 2.695 | 2.696 | 2.697 |
| sf | wcs | 27 | 0.63 | 0.88 | 2.403 | 2.675 | 2.675 | 2.676 |
| sf | wcs | 125 | 0.84 | 1.13 | 2.289 | 2.650 | 2.651 | 2.651 |
| ss | bcs | -40 | 0.56 | 0.75 | 2.512 | 2.940 | 2.942 | 2.944 |
| ss | bcs | 27 | 0.69 | 0.88 | 2.429 | 2.950 | 2.952 | 2.953 |
| ss | bcs | 125 | 0.89 | 1.09 | 2.286 | 2.995 | 2.997 | 2.998 |
| ss | typ | -40 | 0.50 | 0.68 | 2.545 | 2.860 | 2.862 | 2.863 |
| ss | typ | 27 | 0.61 | 0.80 | 2.471 | 2.855 | 2.856 | 2.857 |
| ss | typ | 125 | 0.80 | 1.01 | 2.347 | 2.870 | 2.871 | 2.871 |
| ss | wcs | -40 | 0.46 | 0.63 | 2.551 | 2.795 | 2.795 | 2.796 |
| ss | wcs | 27 | 0.57 | 0.75 | 2.482 | 2.775 | 2.775 | 2.776 |
| ss | wcs | 125 | 0.74 | 0.97 | 2.369 | 2.765 | 2.766 | 2.766 |
| tt | bcs | -40 | 0.70 | 0.93 | 2.389 | 2.765 | 2.765 | 2.766 |
| tt | bcs | 27 | 0.83 | 1.08 | 2.308 | 2.765 | 2.765 | 2.766 |
| tt | bcs | 125 | 1.05 | 1.33 | 2.168 | 2.786 | 2.791 | 2.791 |
| tt | typ | -40 | 0.63 | 0.86 | 2.412 | 2.689 | 2.690 | 2.691 |
| tt | typ | 27 | 0.76 | 1.02 | 2.340 | 2.675 | 2.675 | 2.676 |
| tt | typ | 125 | 0.97 | 1.27 | 2.218 | 2.670 | 2.672 | 2.674 |
| tt | wcs | -40 | 0.59 | 0.83 | 2.413 | 2.625 | 2.625 | 2.626 |
| tt | wcs | 27 | 0.71 | 1.01 | 2.346 | 2.600 | 2.600 | 2.601 |
| tt | wcs | 125 | 0.94 | 1.27 | 2.233 | 2.570 | 2.574 | 2.575 |

Trip (V at 1 mA) over all 45 MOS x RES x T points: 2.375 .. 2.997 V

The trip spread is set by the MOS corner (M1's threshold / 0.42): ff 2.375-2.580 V, fs 2.491-2.705 V, tt 2.574-2.791 V,
sf 2.651-2.875 V, ss 2.766-2.997 V; temperature moves it ≤ 75 mV, the RES corner +0.08/-0.07 V (the rppd pull-up sets
M1's bias current). The window it has to fit: above the highest Vout at 1.5 V input of the same MOS corner and
temperature (ff: 2.295 V at -40 C vs trip ≥ 2.450 V at -40 C; ff 125 C: 2.161 V vs trip ≥ 2.375 V; the highest Vout at
1.5 V anywhere is 2.304 V, sf/wcs/-40 C, vs sf trip ≥ 2.651 V) and low enough that the clamped rail plus its ripple and start-up
overshoot stays ≤ 3.3 V (highest trip 2.997 V at ss/res_bcs/125 C; measured peaks in §6).

## 4. Isolated p-well vs substrate for the stage-2 NMOS

### 4.1 How the PDK draws and extracts an isolated hv NMOS

* Layout rules (`libs.doc/doc/SG13G2_os_layout_rules.pdf`, §6.5 "nmosi and nmosiHV", p. 53 of 75): the isolated
  NMOS is an ordinary (thick-oxide for HV) NMOS whose p-well sits on nBuLay inside a closed NWell ring
  ("Iso-PWell-Activ = Activ AND nBuLay AND PWell"); rules nmosi.b (nBuLay enclosure of Iso-PWell-Activ 1.24 um),
  nmosi.c (NWell space to Iso-PWell-Activ 0.39 um), nmosi.d (NWell-nBuLay ring width ≥ 0.62 um), recommendation of
  1 p-well contact per 50 um² (3 kOhm/sq p-well) and the `ptap`-style p-well ring.
* Magic: layer `dnwell` (written as nBuLay 32/0) and `sg13g2::hvdeep_nwell_draw` (dnwell + NWell ring with hv n-taps).
* KLayout LVS deck (`libs.tech/klayout/tech/lvs/rule_decks/`): `general_derivations.lvs` builds
  `iso_pwell = nbulay_drw.and(nwell_holes)` and removes it from `pwell_sub`; `mos_extraction.lvs` extracts
  `sg13_hv_nmos` with the well terminal W => `pwell`, so the transistor inside is a normal `sg13_hv_nmos` whose
  bulk is the isolated p-well's own net. The isolation itself is a separate 3-terminal device `isolbox`
  (`custom_isolbox_extractor.lvs`, `diode_derivations.lvs` lines 58-76): terminals **S = isolated p-well,
  I = nBuLay, Bn = substrate**, parameters a, p; recognised only where a Recog.diode (99/31) shape touches nBuLay and
  n-active in NWell and a text "isolbox" (63/0) sits on it. In the schematic (CDL) it is `D<name> S I Bn isolbox a=.. p=..`
  (`custom_reader.lvs`). Simulation model: `.subckt isolbox isosub NWell bn` in `ngspice/models/diodes.lib`.
* Checked, not only read (`lvs_iso/make_iso_test.py`, KLayout 0.30, PDK `run_lvs.py`; outcomes from the run logs
  and the lvsdb, kept with the extracted netlists in `lvs_iso/lvs_outcomes.txt`; GDS and run folders deleted —
  regenerate with `/opt/eda/bin/python make_iso_test.py` then
  `/opt/eda/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=isoA.gds --netlist=isoA.cdl --topcell=isoA --run_dir=run_isoA`):
  * A: 6u/0.45u hv NMOS in a p-tap ring, nBuLay + NWell ring with n-tap, substrate tap outside, no marker:
    **PASS**; extracted `M$1 S G D B sg13_hv_nmos` with its bulk on the p-well ring net B (not the substrate). The
    labelled NW (ring) and SUB nets carry no device and are dropped from the extracted netlist; the schematic pins
    NW/SUB were not reported as a mismatch.
  * B: Recog.diode over the whole box: FAIL — the marker is in the MOS exclusion list (`mos_derivations.lvs`
    `mos_exclude ... .join(recog_diode)`): the transistor disappears (its S/D come out as `dantenna` diodes).
  * C: Recog.diode only over the NWell ring + text "isolbox": **PASS** against
    `MN1 D G S B sg13_hv_nmos` + `D1 B NBL SUB isolbox a=154p p=50.8u`; extracted `isolbox` S = B, I = an own net,
    Bn = SUB.
  * Finding for the layout: nBuLay is not connected to NWell/n-taps anywhere in this deck (only `isolbox_i` to
    `nbulay_drw`), and n-active inside Recog.diode is not an n-tap. So LVS does **not** verify which net biases the
    isolation well (VOUT in this design): the I terminal is a net of its own, and a floating or wrongly tied
    NWell ring would still pass. That connection needs its own check (e.g. a labelled n-tap outside the marker and
    a rule/ERC, or a check in our generator). What LVS does verify is the transistor's bulk net (iso p-well = MID):
    the planted fault "stage-2 bulk on the wrong net" is visible to it (in A the bulk comes out on its own net B).

### 4.2 Measured comparison (same limiter, same corners)

### Substrate variant `cascade_sub`: worst case per amplitude

| A (V) | pts | Vout min (V) | Vout max (V) | PCE min (%) | PCE max (%) | ripple max (mV) | t90 max (us) | peak Vout whole tran (V) | max drift (%) | MOS stress max (V) | cap_cmim max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 45 | 0.880 (ss/bcs 27C) | 1.339 (ff/wcs -40C) | 46.086 (ss/wcs -40C) | 69.536 (ff/wcs -40C) | 38.9 (ff/bcs 125C) | 8.207 (fs/wcs -40C) | 1.353 (ff/wcs -40C) | 0.120 | 1.353 xlim_xms_vds (ff/wcs -40C) | 1.340 xlim_xcf_vc (ff/wcs -40C) |
| 1.25 | 45 | 1.567 (ss/bcs 125C) | 1.889 (ff/wcs -40C) | 64.650 (ss/bcs 125C) | 74.296 (sf/wcs -40C) | 70.0 (ff/bcs 125C) | 5.776 (ss/wcs 125C) | 1.914 (ff/wcs -40C) | 0.001 | 1.914 xlim_xms_vds (ff/wcs -40C) | 1.890 xlim_xcf_vc (ff/wcs -40C) |
| 1.5 | 45 | 2.086 (ss/bcs 125C) | 2.305 (ff/wcs -40C) | 63.071 (ff/wcs 125C) | 73.324 (ss/bcs -40C) | 105.7 (ff/bcs 125C) | 4.520 (ss/wcs 125C) | 2.343 (ff/wcs -40C) | 0.001 | 2.343 xlim_xms_vds (ff/wcs -40C) | 2.304 xlim_xcf_vc (sf/wcs -40C) |
| 2 | 45 | 2.464 (ff/wcs 125C) | 2.867 (ss/typ 125C) | 15.338 (ff/wcs -40C) | 58.594 (ss/bcs 125C) | 189.7 (ff/bcs 125C) | 3.489 (ss/wcs 125C) | 3.070 (ss/bcs -40C) | 0.057 | 3.070 xlim_xms_vds (ss/bcs -40C) | 2.552 xlim_xcf_vc (ss/bcs -40C) |
| 2.5 | 45 | 2.462 (ff/wcs 125C) | 2.870 (ss/bcs 125C) | 5.850 (ff/wcs -40C) | 16.647 (ss/bcs 125C) | 273.8 (ff/bcs 125C) | 2.747 (ss/wcs 125C) | 3.113 (ss/bcs -40C) | 0.055 | 3.113 xlim_xms_vds (ss/bcs -40C) | 2.522 xs2_xccn_vc (ss/bcs -40C) |
| 3 | 45 | 2.459 (ff/wcs 125C) | 2.868 (ss/bcs 125C) | 3.145 (ff/wcs -40C) | 7.914 (ss/bcs 125C) | 353.0 (ff/bcs 125C) | 2.305 (ss/wcs 125C) | 3.123 (ss/bcs -40C) | 0.054 | 3.123 xlim_xms_vds (ss/bcs -40C) | 2.697 xs2_xccp_vc (ss/bcs -40C) |

### Pass/fail per target (cascade_sub, substrate)

| target | worst measured | limit | verdict |
|---|---|---|---|
| Vout at 1.5 V (min over corners) | 2.086 at ss/bcs 125C | >= 2.0 | PASS |
| Vout at 1.0 V (min over corners) | 0.880 at ss/bcs 27C | >= 1.0 | FAIL |
| peak Vout incl. start-up, every A <= 3.0 V | 3.123 at ss/bcs -40C | <= 3.3 | PASS |
| PCE at 1.5 V tt/typ 27 C | 69.483 at tt/typ 27C | >= 60 | PASS |
| PCE at 1.5 V every corner | 63.071 at ff/wcs 125C | >= 55 | PASS |
| PCE at 1.0 V every corner | 46.086 at ss/wcs -40C | >= 50 | FAIL |
| start-up t90 at 1.0 V (us) | 8.207 at fs/wcs -40C | <= 20 | PASS |
| ripple up to 1.5 V (mV) | 105.732 at ff/bcs 125C | <= 100 | FAIL |
| device stress max of abs Vgs, Vds, Vgd | 3.123 (xlim_xms_vds) at ss/bcs -40C A=3 | <= 3.3 | PASS |
| cap_cmim max abs V | 2.697 (xs2_xccp_vc) at ss/bcs -40C A=3 | <= 3.3 | PASS |
| PCE at 3.0 V (reported) | 3.15 - 7.91 % | report | - |

Side by side:

| A (V) | figure | isolated p-well (iso) | substrate (sub) |
|---|---|---|---|
| 1 | Vout min (V) | 1.067 (ss/bcs -40C) | 0.880 (ss/bcs 27C) |
| 1 | Vout max (V) | 1.391 (ff/wcs -40C) | 1.339 (ff/wcs -40C) |
| 1 | PCE min (%) | 55.987 (ss/bcs -40C) | 46.086 (ss/wcs -40C) |
| 1 | PCE max (%) | 71.581 (ff/wcs -40C) | 69.536 (ff/wcs -40C) |
| 1 | t90 max (us) | 8.689 (ss/wcs -40C) | 8.207 (fs/wcs -40C) |
| 1 | peak Vout (V) | 1.404 (ff/wcs -40C) | 1.353 (ff/wcs -40C) |
| 1 | max junction abs Vdb, Vsb (V) | 1.404 | 1.522 |
| 1.25 | Vout min (V) | 1.675 (ss/bcs 125C) | 1.567 (ss/bcs 125C) |
| 1.25 | Vout max (V) | 1.893 (ff/wcs -40C) | 1.889 (ff/wcs -40C) |
| 1.25 | PCE min (%) | 66.167 (ff/wcs 125C) | 64.650 (ss/bcs 125C) |
| 1.25 | PCE max (%) | 74.559 (sf/bcs -40C) | 74.296 (sf/wcs -40C) |
| 1.25 | t90 max (us) | 5.332 (ss/wcs 125C) | 5.776 (ss/wcs 125C) |
| 1.25 | peak Vout (V) | 1.911 (ff/wcs -40C) | 1.914 (ff/wcs -40C) |
| 1.25 | max junction abs Vdb, Vsb (V) | 1.911 | 2.057 |
| 1.5 | Vout min (V) | 2.122 (ss/bcs 125C) | 2.086 (ss/bcs 125C) |
| 1.5 | Vout max (V) | 2.304 (sf/wcs -40C) | 2.305 (ff/wcs -40C) |
| 1.5 | PCE min (%) | 60.472 (ff/wcs 125C) | 63.071 (ff/wcs 125C) |
| 1.5 | PCE max (%) | 70.739 (ss/bcs -40C) | 73.324 (ss/bcs -40C) |
| 1.5 | t90 max (us) | 4.228 (ss/wcs 125C) | 4.520 (ss/wcs 125C) |
| 1.5 | peak Vout (V) | 2.334 (sf/wcs -40C) | 2.343 (ff/wcs -40C) |
| 1.5 | max junction abs Vdb, Vsb (V) | 2.334 | 2.490 |
| 2 | Vout min (V) | 2.465 (ff/wcs 125C) | 2.464 (ff/wcs 125C) |
| 2 | Vout max (V) | 2.868 (ss/typ 125C) | 2.867 (ss/typ 125C) |
| 2 | PCE min (%) | 14.965 (ff/wcs -40C) | 15.338 (ff/wcs -40C) |
| 2 | PCE max (%) | 55.624 (ss/bcs 125C) | 58.594 (ss/bcs 125C) |
| 2 | t90 max (us) | 3.448 (ss/wcs 125C) | 3.489 (ss/wcs 125C) |
| 2 | peak Vout (V) | 3.040 (ss/bcs -40C) | 3.070 (ss/bcs -40C) |
| 2 | max junction abs Vdb, Vsb (V) | 3.040 | 3.261 |
| 2.5 | Vout min (V) | 2.463 (ff/wcs 125C) | 2.462 (ff/wcs 125C) |
| 2.5 | Vout max (V) | 2.871 (ss/bcs 125C) | 2.870 (ss/bcs 125C) |
| 2.5 | PCE min (%) | 5.744 (ff/wcs -40C) | 5.850 (ff/wcs -40C) |
| 2.5 | PCE max (%) | 15.883 (ss/bcs 125C) | 16.647 (ss/bcs 125C) |
| 2.5 | t90 max (us) | 2.709 (ss/wcs 125C) | 2.747 (ss/wcs 125C) |
| 2.5 | peak Vout (V) | 3.096 (ss/bcs -40C) | 3.113 (ss/bcs -40C) |
| 2.5 | max junction abs Vdb, Vsb (V) | 3.096 | 3.528 |
| 3 | Vout min (V) | 2.460 (ff/wcs 125C) | 2.459 (ff/wcs 125C) |
| 3 | Vout max (V) | 2.869 (ss/bcs 125C) | 2.868 (ss/bcs 125C) |
| 3 | PCE min (%) | 3.100 (ff/wcs -40C) | 3.145 (ff/wcs -40C) |
| 3 | PCE max (%) | 7.620 (ss/bcs 125C) | 7.914 (ss/bcs 125C) |
| 3 | t90 max (us) | 2.266 (ss/wcs 125C) | 2.305 (ss/wcs 125C) |
| 3 | peak Vout (V) | 3.110 (ss/bcs -40C) | 3.123 (ss/bcs -40C) |
| 3 | max junction abs Vdb, Vsb (V) | 3.110 | 3.775 |

The substrate variant puts the stage-2 NMOS at Vsb = V(MID) ≈ 0.5-1.45 V of body effect and its drains see up to
VOUT to the substrate (junction column). **Choice: isolated p-well.** With the stage-2 NMOS on the substrate three rows fail at res_typ: Vout at 1.0 V
(0.880 V at ss/bcs/27 C, limit 1.0 V: -0.120 V), PCE at 1.0 V (46.1 % at ss/wcs/-40 C, limit 50 %: -3.9 points)
and ripple at 1.5 V (105.7 mV at ff/bcs/125 C, limit 100 mV); the stage-2 drain-to-substrate junction also sees up
to 3.78 V in the 3.0 V start-up (no spec row, but above the 3.3 V device rating). The substrate variant is better
at 1.5 V PCE (63.1 % vs 60.5 % worst; the body effect raises the stage-2 NMOS threshold and cuts its reverse
leakage at ff/125 C), which does not outweigh the 1.0 V rows. The isolated well costs the nBuLay/NWell ring area and
an LVS caveat (§4.1: the isolation-well bias net is not checked by the PDK deck).

## 5. Worst case per amplitude over all 45 corner points (isolated p-well)

### cascade (isolated p-well)

| A (V) | pts | Vout min (V) | Vout max (V) | PCE min (%) | PCE max (%) | ripple max (mV) | t90 max (us) | peak Vout whole tran (V) | max drift (%) | MOS stress max (V) | cap_cmim max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 45 | 1.067 (ss/bcs -40C) | 1.391 (ff/wcs -40C) | 55.987 (ss/bcs -40C) | 71.581 (ff/wcs -40C) | 37.3 (ff/bcs 125C) | 8.689 (ss/wcs -40C) | 1.404 (ff/wcs -40C) | 0.095 | 1.404 xlim_xms_vds (ff/wcs -40C) | 1.392 xlim_xcf_vc (ff/wcs -40C) |
| 1.25 | 45 | 1.675 (ss/bcs 125C) | 1.893 (ff/wcs -40C) | 66.167 (ff/wcs 125C) | 74.559 (sf/bcs -40C) | 60.6 (sf/bcs 125C) | 5.332 (ss/wcs 125C) | 1.911 (ff/wcs -40C) | 0.000 | 1.911 xlim_xms_vds (ff/wcs -40C) | 1.894 xlim_xcf_vc (ff/wcs -40C) |
| 1.5 | 45 | 2.122 (ss/bcs 125C) | 2.304 (sf/wcs -40C) | 60.472 (ff/wcs 125C) | 70.739 (ss/bcs -40C) | 89.2 (sf/bcs 125C) | 4.228 (ss/wcs 125C) | 2.334 (sf/wcs -40C) | 0.001 | 2.334 xlim_xms_vds (sf/wcs -40C) | 2.306 xlim_xcf_vc (sf/wcs -40C) |
| 2 | 45 | 2.465 (ff/wcs 125C) | 2.868 (ss/typ 125C) | 14.965 (ff/wcs -40C) | 55.624 (ss/bcs 125C) | 164.5 (ff/bcs 125C) | 3.448 (ss/wcs 125C) | 3.040 (ss/bcs -40C) | 0.057 | 3.040 xlim_xms_vds (ss/bcs -40C) | 2.537 xlim_xcf_vc (ss/bcs -40C) |
| 2.5 | 45 | 2.463 (ff/wcs 125C) | 2.871 (ss/bcs 125C) | 5.744 (ff/wcs -40C) | 15.883 (ss/bcs 125C) | 250.5 (ff/bcs 125C) | 2.709 (ss/wcs 125C) | 3.096 (ss/bcs -40C) | 0.055 | 3.096 xlim_xms_vds (ss/bcs -40C) | 2.549 xs2_xccn_vc (ss/bcs -40C) |
| 3 | 45 | 2.460 (ff/wcs 125C) | 2.869 (ss/bcs 125C) | 3.100 (ff/wcs -40C) | 7.620 (ss/bcs 125C) | 329.7 (ff/bcs 125C) | 2.266 (ss/wcs 125C) | 3.110 (ss/bcs -40C) | 0.054 | 3.110 xlim_xms_vds (ss/bcs -40C) | 2.738 xs2_xccn_vc (ss/bcs -40C) |

Worst point named in brackets (MOS/CAP and temperature; res_typ). "peak Vout whole tran" is the maximum of V(VOUT)
from t = 0 (all nodes 0 V, uic) to the end, start-up overshoot included. Stress is the largest of |Vgs|, |Vds|,
|Vgd| of every transistor (rectifier stages, stage-2 devices between their own terminals, and the limiter), whole
transient. Device-by-device maxima over all 270 points:

| device | max Vgs | max Vds | max Vgd | max Vdb | max Vsb | max cap V | worst point (A) |
|---|---|---|---|---|---|---|---|
| xlim_xcb | - | - | - | - | - | 1.298 | ss/bcs -40C (3 V) |
| xlim_xcf | - | - | - | - | - | 2.537 | ss/bcs -40C (2 V) |
| xlim_xct | - | - | - | - | - | 1.812 | ss/bcs -40C (3 V) |
| xlim_xm1 | 1.298 | 1.857 | 0.996 | 1.857 | - | - | ss/bcs -40C (1.5 V) |
| xlim_xm2 | 2.005 | 2.537 | 1.862 | 2.537 | - | - | ss/bcs -40C (2 V) |
| xlim_xm3 | 1.857 | 1.171 | 1.862 | 1.171 | - | - | ss/bcs -40C (1.5 V) |
| xlim_xms | 1.171 | 3.110 | 2.537 | 3.110 | - | - | ss/bcs -40C (3 V) |
| xs1_xccn | - | - | - | - | - | 1.242 | fs/bcs -40C (3 V) |
| xs1_xccp | - | - | - | - | - | 1.242 | fs/bcs -40C (3 V) |
| xs1_xcl | - | - | - | - | - | 1.528 | ss/bcs -40C (3 V) |
| xs1_xmn1 | 2.293 | 2.293 | 2.922 | 2.293 | - | - | ss/wcs 125C (3 V) |
| xs1_xmn2 | 2.293 | 2.293 | 2.922 | 2.293 | - | - | ss/wcs 125C (3 V) |
| xs1_xmp1 | 2.182 | 2.182 | 2.922 | 2.182 | - | - | ss/wcs 125C (3 V) |
| xs1_xmp2 | 2.182 | 2.182 | 2.922 | 2.182 | - | - | ss/wcs 125C (3 V) |
| xs2_xccn | - | - | - | - | - | 2.738 | ss/bcs -40C (3 V) |
| xs2_xccp | - | - | - | - | - | 2.737 | ss/bcs -40C (3 V) |
| xs2_xcl | - | - | - | - | - | 1.624 | ss/bcs -40C (3 V) |
| xs2_xmn1 | 2.262 | 2.263 | 2.981 | 2.263 | - | - | ss/wcs 125C (3 V) |
| xs2_xmn2 | 2.263 | 2.262 | 2.981 | 2.262 | - | - | ss/wcs 125C (3 V) |
| xs2_xmp1 | 2.231 | 2.231 | 2.981 | 2.231 | - | - | ss/wcs 125C (3 V) |
| xs2_xmp2 | 2.231 | 2.231 | 2.981 | 2.231 | - | - | ss/wcs 125C (3 V) |

The largest rectifier |Vgd| (2.92-2.98 V, at A = 3.0 V) is close to the full differential input A. In steady state
|V(X)-V(Y)| of a stage is bounded by its own output voltage (≤ 1.5 V here), so this maximum must come from the
first cycles, before the coupling caps have charged (inferred from the waveform bounds, not separately measured);
it scales with A, so inputs above ~3.3 V would overstress the cross-coupled gates whatever the limiter does.

## 6. RES corners (the limiter holds rhigh and rppd)

Transients at res_bcs and res_wcs (tt, ss, ff, sf, fs x cap_typ x -40/125 C x 1.5/3.0 V, 40 points; the rectifier stages hold no resistor):

| A (V) | Vout min | Vout max | PCE min | peak Vout whole tran | MOS stress max | cap max |
|---|---|---|---|---|---|---|
| 1.5 | 2.124 (ss/typ 125C bcs) | 2.301 (sf/typ -40C wcs) | 60.493 (ff/typ 125C bcs) | 2.333 (sf/typ -40C wcs) | 2.333 | 2.302 |
| 3 | 2.365 (ff/typ 125C wcs) | 2.995 (ss/typ 125C bcs) | 3.042 (ff/typ -40C wcs) | 3.144 (ss/typ -40C bcs) | 3.144 | 2.734 |

All rows still pass at the RES corners: Vout at 1.5 V ≥ 2.124 V, PCE at 1.5 V ≥ 60.49 % (limit 55 %), peak ≤ 3.144 V (ss/typ/-40 C/res_bcs; at res_typ the same point gives 3.11 V with cap_bcs). Not simulated: cap_bcs/cap_wcs combined with res_bcs/res_wcs; from the two separate shifts (+0.039 V cap_bcs, +0.073 V res_bcs on the ss/typ/-40 C peak of 3.071 V) the combined peak would be ~3.18 V, below 3.3 V.

## 7. Monte Carlo

Transient, 30 runs, mos_tt_mismatch + cap_typ_mismatch + res_typ_mismatch (the limiter's resistors have
mismatch statistics too), 27 C, `setseed 1000+k` right before `reset` for run k (decks unrolled, checked: no
"redefinition" in the logs, the figures differ run to run):

| A (V) | runs | figure | mean | sigma | min | max |
|---|---|---|---|---|---|---|
| 1.5 | 30 | vout | 2.2362 | 0.0008 | 2.2340 | 2.2379 |
| 1.5 | 30 | pce | 66.7724 | 0.1060 | 66.4684 | 66.9986 |
| 1.5 | 30 | ripple | 60.5791 | 0.7325 | 59.2400 | 62.1230 |
| 1.5 | 30 | vpeak | 2.2668 | 0.0009 | 2.2638 | 2.2685 |
| 1.5 | 30 | MOS stress max | 2.2668 | 0.0009 | 2.2638 | 2.2685 |
| 1.5 | 30 | cap_cmim max | 2.2367 | 0.0008 | 2.2343 | 2.2384 |
| 3 | 30 | vout | 2.6725 | 0.0102 | 2.6522 | 2.6919 |
| 3 | 30 | pce | 4.6342 | 0.0491 | 4.5346 | 4.7404 |
| 3 | 30 | ripple | 269.8007 | 1.6159 | 266.2870 | 273.5010 |
| 3 | 30 | vpeak | 2.8578 | 0.0087 | 2.8423 | 2.8722 |
| 3 | 30 | MOS stress max | 2.8584 | 0.0079 | 2.8445 | 2.8722 |
| 3 | 30 | cap_cmim max | 2.5125 | 0.0067 | 2.5015 | 2.5250 |

Limiter trip alone, DC Monte Carlo, 300 runs per temperature, same libraries and seeds (`gen.py limmc`):

| T (C) | runs | trip (V at 1 mA) mean | sigma | min | max | I at 2.35 V mean (uA) | max (uA) |
|---|---|---|---|---|---|---|---|
| -40 | 300 | 2.6877 | 0.0098 | 2.6606 | 2.7203 | 0.863 | 0.898 |
| 27 | 300 | 2.6748 | 0.0101 | 2.6503 | 2.7066 | 1.024 | 1.065 |
| 125 | 300 | 2.6720 | 0.0110 | 2.6454 | 2.7056 | 1.272 | 1.314 |

## 8. System bench: cascade -> 100 nF -> stimulator (code 15, 50 us phases, 1 kOhm + 10 nF)

What was simulated and why:

* A transistor-level run of cascade + 100 nF + stimulator costs 3.6 s CPU per simulated microsecond (gear, 13.56 MHz
  resolved): start-up (~1 ms) plus three pulses 10 ms apart would be ~25 h. The rail has a 100 nF reservoir, so its
  time constants (0.2-0.6 ms) are far above the RF period; the cascade is represented, for the rail, by its average
  output current as a function of the rail voltage.
* Step 1 (`sysbench.py --mode iv`, transistor level): the cascade drives an ideal staircase source on VOUT
  (28 levels 0-3.5 V, each held 4 us, current averaged over the last 27 RF cycles of each level) at the corner,
  temperature and amplitude of the case. The I-V includes the limiter.
* Step 2 (`--mode avg`): a B-source `i = pwl(v(RAIL), I-V)` (bench element) charges the 100 nF from 0 V with the coil
  turning on at t = 0; the stimulator (transistor level, ideal 1 uA IREF from the rail) fires code 15 at 5, 15 and
  25 ms (the real 100 pulses/s spacing), each pulse: PD/SHORT low at +5 us, cathodic +25-75 us, anodic +85-135 us,
  SHORT from +140 us (the kit's offsets). Accuracy and imbalance computed exactly as the kit's stimulator benches
  (min/max of the electrode current 5 us into each phase and whole-phase charge vs 5 uA x 15; |Qc + Qa| / |Qc|).
  gear, rshunt 1e12, max step 0.5 us: 65-123 s CPU per 25.3 ms case.
* Step 3 (`--mode ic`, all transistor level, 0.28 ms, one pulse) at tt/27 C for both amplitudes, from the steady rail
  found in step 2, to check that the averaged model gives the same rail dip and stimulator figures.

| corner | T (C) | A (V) | rail reaches 2.0 V at (ms) | rail min, after start-up (V) | rail max (V) | max dip in a pulse (mV) | worst code error (%) | worst imbalance (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ff/bcs | 125 | 1.5 | 1.10 | 2.365 | 2.432 | 67 | -1.08 | 0.527 | 75 |
| ff/bcs | 125 | 3 | 0.19 | 2.502 | 2.503 | 1 | -1.08 | 0.525 | 72 |
| ff/wcs | 125 | 1.5 | 1.08 | 2.368 | 2.435 | 67 | -1.08 | 0.518 | 70 |
| ff/wcs | -40 | 1.5 | 0.77 | 2.435 | 2.500 | 65 | +2.05 | 0.205 | 67 |
| ff/wcs | 125 | 3 | 0.18 | 2.504 | 2.505 | 1 | -1.08 | 0.525 | 65 |
| ff/wcs | -40 | 3 | 0.14 | 2.514 | 2.515 | 1 | +2.06 | 0.208 | 120 |
| fs/typ | 125 | 1.5 | 1.25 | 2.400 | 2.469 | 69 | -1.00 | 0.274 | 102 |
| fs/typ | 125 | 3 | 0.20 | 2.612 | 2.614 | 2 | -1.00 | 0.258 | 96 |
| sf/typ | -40 | 1.5 | 0.90 | 2.480 | 2.547 | 67 | +2.31 | 0.207 | 123 |
| sf/typ | -40 | 3 | 0.16 | 2.765 | 2.766 | 1 | +2.30 | 0.175 | 122 |
| ss/bcs | 125 | 1.5 | 1.45 | 2.436 | 2.508 | 70 | +0.81 | 0.289 | 93 |
| ss/bcs | -40 | 1.5 | 1.09 | 2.511 | 2.580 | 69 | +2.42 | 0.241 | 112 |
| ss/bcs | 125 | 3 | 0.22 | 2.902 | 2.903 | 1 | +0.81 | 0.243 | 108 |
| ss/bcs | -40 | 3 | 0.19 | 2.861 | 2.862 | 1 | +2.40 | 0.188 | 108 |
| ss/wcs | -40 | 1.5 | 1.07 | 2.515 | 2.584 | 69 | +2.42 | 0.240 | 93 |
| ss/wcs | -40 | 3 | 0.18 | 2.867 | 2.869 | 2 | +2.40 | 0.190 | 76 |
| tt/typ | 27 | 1.5 | 1.04 | 2.452 | 2.520 | 68 | +1.35 | 0.255 | 92 |
| tt/typ | 27 | 3 | 0.18 | 2.702 | 2.702 | 0 | +1.35 | 0.228 | 96 |

Rows over all 18 cases: rail 2.365-2.903 V (limit 2.0-3.3 V: **PASS**), stimulator code error ≤ 2.42 % (limit ±5 %: **PASS**), charge imbalance ≤ 0.527 % (limit 2 %: **PASS**). 'rail min' is taken from 50 us before the first pulse to the end (during and between pulses).

Transistor-level check (cascade + 100 nF + stimulator, 13.56 MHz resolved, one pulse 30 us after the start from the steady rail of the averaged run; max step T/100, gear):

| case | rail before pulse (V) | rail min in pulse (V) | code error (%) | imbalance (%) | same from averaged model | CPU (s) |
|---|---|---|---|---|---|---|
| sysTL_tt_a1p5 (A=1.5 V) | 2.5203 | 2.4525 | +1.428 | 0.278 | 2.5202 / 2.4524 / +1.353 / 0.246 | 895 |
| sysTL_tt_a3 (A=3 V) | 2.7050 | 2.6462 | +1.425 | 0.253 | 2.7024 / 2.7020 / +1.352 / 0.221 | 1003 |

At 1.5 V input the averaged model and the transistor-level run agree to < 1 mV on the rail (2.5203 V before,
2.4525 V vs 2.4524 V minimum) and within 0.08 points on the stimulator error. At 3.0 V input they do not agree on the
dip: the averaged model (a static I-V) lets the limiter give back the pulse current instantly (dip 0-2 mV), while at
transistor level the shunt current recovers with the limiter's own time constant and the rail dips 59 mV
(2.705 -> 2.646 V) in the pulse, recovering over ~0.1 ms. The 3.0 V rows of the table above therefore understate the
dip; with the 1.5 V-like dip of ≤ 70 mV added, the lowest 3.0 V rail becomes ≥ 2.43 V (ff/bcs/125 C steady rail
2.503 V), still inside 2.0-3.3 V. The transistor-level 3.0 V run also starts with a 0.2 V dip in its first 2 us
(2.70 -> 2.49 V): an artefact of its start (DC operating point with the RF off, then the RF switched on with the
limiter at its trip), gone by 30 us when the pulse starts; it is excluded from the pulse figures but included in
`rail_min` of the run (2.630 V from 20 us on).

Rail plots: `plots/system_startup.svg` (0-25.3 ms, coil on at t = 0), `plots/system_pulse.svg` (pulse 2).

## 9. MIM capacitor voltage rating

* `/opt/pdk/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf` (SG13G2 Process Specification Rev. 1.2), section
  2.12 "MIM Capacitor", page 13 of 26: the only voltage figure is **Breakdown Voltage BVMIM: min 15 V, target 23 V**
  (measurement condition A.y, page 24: current 1 pA/um² forced into the top plate, bottom at 0 V). It is a breakdown
  figure, not an operating rating; the same table gives CMIMA 1.35/1.5/1.65 fF/um² and the voltage coefficients.
  (Page numbers are the PDF's; I extracted the text with a small zlib/ToUnicode reader because no PDF tool is
  installed; the table row was located by its text coordinates.)
* No maximum operating voltage for cap_cmim is documented in the process spec, the layout rules
  (`SG13G2_os_layout_rules.pdf`: MIM rules MIM.a-g, MIM.gR only), the model files (`capacitors_mod.lib`: no
  voltage parameter) or the DRC docs. **So, as the brief says, the limit used is 3.3 V.**
* Measured: every cap_cmim ≤ 2.738 V (stage-2 coupling cap, ss/bcs/-40 C, A = 3.0 V) over all 270 corner points,
  start-up included; limiter caps ≤ 2.537 V.
* Side note for the layout: the recommended total MIM area per chip is 174,800 um² (MIM.gR, DRC main rules); this
  block alone uses 162,700 um² of MIM (6 x 30 plates 29.8 um = 159,800 um² plus 2,850 um² in the limiter).

## 10. Simulation settings, CPU

* Corner transients (`gen.py pce`): max step = T/200 = 0.369 ns (T = 1/13.56 MHz), `tran tstep tstop 0 tstep uic`
  from all nodes at 0 V, trapezoidal (default), default tolerances; settle 20 us (272 cycles) then a 40-cycle
  measurement window [t0, t1]; drift = |avg(window) - avg(previous 40 cycles)| / avg. Largest drift over the 270
  points: 0.095 % (isolated p-well, 270 points; 0.120 % for the substrate variant; 0.038 % in the Monte Carlo) (the 1.0 V points settle slowest). 20 us was chosen after a 12 us run left 0.54 % drift at
  ss/wcs/27 C, 1.0 V. No convergence failure in any campaign (every point returned all measurements).
* CPU per point (one ngspice process, `num_threads=1`, machine shared with other jobs): wall time per transient point per process, with 2-3 of my processes and other users' jobs on the 8 cores:
isolated p-well 25-37 s (mean 29 s; 23 us simulated at T/200), substrate variant 18-27 s, Monte Carlo 31 s;
limiter DC sweep (361 points) < 0.1 s; system I-V staircase 100-170 s; averaged system run (25.3 ms) 65-123 s;
transistor-level system run (0.28 ms) ~900 s. The full 270-point corner campaign takes ~45 min wall at 3 processes.
* System: see §8. Monte Carlo: same settings as the corner transients.

## 11. Reproduce (from this folder)

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
python3 gen.py pce --variant iso --settle 20 -j 3 --tag full_iso          # 270 points, ~45 min wall at 3 processes
python3 gen.py pce --variant sub --settle 20 -j 3 --tag full_sub
python3 gen.py pce --variant iso_nolim --amps 1.0,1.5 --settle 12 --nostress -j 2 --tag base_iso_nolim
python3 gen.py pce --variant iso --corners tt/typ,ss/typ,ff/typ,sf/typ,fs/typ --res bcs,wcs --temps=-40,125 --amps 1.5,3.0 --settle 20 -j 3 --tag res_iso
python3 gen.py limdc --res typ,bcs,wcs -j 3 --tag limdc
python3 gen.py limmc --runs 300 --temps=-40,27,125 -j 3 --tag limmc
python3 gen.py mc --variant iso --runs 30 --amps 1.5,3.0 --settle 20 -j 3 --tag mc_iso
python3 run_system.py                                                      # I-V + averaged system runs, 18 cases
./run_systl.sh                                                             # transistor-level system check, tt 27 C
python3 plot_svg.py; python3 make_report.py                                # REPORT.md from REPORT_head/tail.md + runs/
cd lvs_iso && /opt/eda/bin/python make_iso_test.py   # then run_lvs.py on isoA/isoB/isoC (command in §4.1)
```
(Note `--temps=-40,...` with "=": argparse reads "-40,..." after a space as an option.)

## 12. What is open or uncertain

* **Not done here (by scope):** layout, DRC, LVS of the block, R+C extraction, the 300-run transient Monte Carlo,
  the planted faults, spec YAML/datasheet integration. The area is an estimate: MIM alone is 162,700 um²
  (0.163 mm²); with 31.5 um plate pitch the six 40 pF arrays take ~0.18 mm², limiter resistors (rhigh 2,941 um and
  rppd 2,300 um of 0.5 um wide poly) ~0.005 mm², transistors, wells and the isolbox ring < 0.005 mm²: ~0.19-0.21 mm²
  before routing against the 0.25 mm² limit. The MIM total is close to the PDK's recommended per-chip maximum
  (MIM.gR 174,800 um²); flag it to whoever floor-plans the chip.
* **isolbox size** (w=16u l=12u) is a guess for the stage-2 NMOS well; its diodes are in every simulation but their
  area will change with the layout (small effect: reverse-biased by VOUT-MID and VOUT).
* **LVS of the isolation well bias**: the PDK deck cannot see which net biases nBuLay/NWell (§4.1). The layout
  generator needs its own check that the ring is tied to VOUT.
* **Limiter trip vs MOS corner**: 2.375-2.997 V over MOS x RES x T; temperature and resistor process are handled,
  the MOS threshold is not (the trip is M1's threshold divided by 0.42). Margins at the ends: 0.07 V between the
  ff/res_wcs/-40 C trip (2.450 V) and the highest 1.5 V rail at ff/-40 C (2.295 V at 40 kOhm; in the system bench
  without the 40 kOhm the 1.5 V rail sits at 2.43-2.58 V, i.e. at ff/125 C the limiter already conducts slightly at
  1.5 V input: rail 2.435 V vs trip 2.467 V), and 0.19 V between the highest clamp peak (3.110 V, ss/bcs/-40 C,
  res_typ; RES corners in §6) and 3.3 V. A reference with a smaller process spread (e.g. the new stimulator's
  reference, or a PDK-diode/bipolar bandgap) would centre it; not attempted here.
* **Limiter already active at 2.0 V input**: Vout is clamped at 2.46-2.87 V from A = 2.0 V on, so PCE at 2.0 V is
  15-56 % and at 3.0 V 3.1-7.6 % (by design: the shunt burns the excess; no spec row below 3.0 V asks more).
* **Start-up**: at power-up the shunt conducts until the limiter's D node has charged (~0.5 us); t90 at 1.0 V is
  8.7 us worst (limit 20 us), 4.1 us without this effect.
* **Ripple at 1.5 V** 89 mV worst (sf/bcs/125 C) against 100 mV: thin margin, set by the stages, not the limiter.
* **System bench** uses an averaged cascade (measured transistor-level I-V) for the 25 ms runs; checked against a
  fully transistor-level run at tt/27 C (§8). Other corners of the system bench rely on that model; the dynamic
  response of the limiter to the 75 uA pulse steps at 3.0 V input is only seen in the transistor-level tt run.
  Stimulator checked at code 15 only, with an ideal 1 uA IREF drawn from the rail.
* **Monte Carlo**: 30 transient runs (1.5 V, 3.0 V, 27 C) and 300 DC runs of the limiter per temperature; the issue's
  300-run transient yield is for the kit.
* The MIM rating: none documented, 3.3 V used (§9). The breakdown figure (15 V min) is far above every measured cap
  voltage (≤ 2.74 V).
