# Layouts and their sign-off (IHP SG13G2)

Generated, never hand-drawn. Each block has one generator, `layout/<block>.py` (Python writing Magic Tcl
for that block only); the shared pieces a generator needs (Tcl writer, via stacks, PDK device generation and
probing, cap_cmim arrays with straps, guard rings, pins, running Magic) are in `aver_rect/magic.py`. One
sign-off module, `aver_rect/layout.py`, loads the generator by path, keyed by block name, and runs every
step on the block's GDS. Only PDK generators/procs are used: `magic::gencell sg13g2::sg13_hv_nmos /
sg13_hv_pmos / cap_cmim`, `sg13g2::subconn_guard_draw` (p+ tap ring) and `sg13g2::nwell_draw` (n-well +
n+ tap ring). Routing is plain Metal1..TopMetal1 paint.

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2          # the module sets PDK itself as well
    python -m aver_rect.layout <step> [--block NAME] [--gds FILE] [-j N] [--json]
    make <step> [BLOCK=rectifier] [GDS=file.gds]     # the same through make

| step | what | exit 0 when |
| --- | --- | --- |
| `build` (`gds`) | Magic runs the generator: `build/layout/<block>/<top>.gds`, `layout/views/<block>.lef` | GDS written |
| `drc` | PDK KLayout deck: main + maximal + antenna, density excluded by the deck's own `--no_density`; one KLayout thread per deck process (`--density_thr=1`: the deck's all-core default hung past 900 s once in CI, where a run takes ~70 s). A verdict only from a complete run: the rule tables it must report (39 today) come from the PDK's own `run_drc.py` (its table list and switches); each needs its own KLayout log, no "generated an exception" line and, where its deck logs one, its "completed in" line; `run_drc.py`'s verdict line, exit code and merged report must agree. A table that died (e.g. an out-of-memory kill), did not finish or was switched off (`--no_beol`, `--no_angle`, ...) fails the step naming it. No limit on wall time (a slow machine gives the same verdict); a run silent for 600 s is hung: killed with all its processes and re-run once, a second hang fails | 0 violations, every table reported |
| `lvs` | PDK KLayout LVS against the cell netlist (CDL made from `cells/<block>.spice`) | see below |
| `ring` | own check: a closed, contacted p-tap ring around every NMOS gate, n-tap ring (in n-well) around every PMOS gate; gate counts = generator's `DEVICES` | all inside, counts equal |
| `checks` | the block's own checks (generator's `CHECKS`; rectifier: both rows common-centroid, mirror-symmetric gates) | each ok |
| `area` | bounding box against the spec row `area` of `spec/<block>.yaml` | ≤ limit |
| `extract` | Magic extraction of a flattened copy: C-only, and R+C (`extresist` on every net) | device counts = `DEVICES` |
| `pex` | `extract` + the schematic, C-only and R+C netlists through the same bench at the spec's conditions, tt/typ, ss/wcs, ff/bcs and the spec's extreme corners (where the full schematic run is worst: ss/bcs, ff/wcs for the rectifier) × −40/27/125 °C, every spec amplitude; each judged against every spec row, side by side with the difference | every row passes in all three, but a listed miss of `spec/unmet.yaml` that fails on the schematic too (named as a listed miss; the rectifier's test requires it to fail in all three) |
| `lef`, `png` | LEF (from the build; for `--gds`, Magic reads the GDS), picture `docs/img/<block>_layout.png` | written |
| `all` | every step above on one GDS (geometry checks side by side, then extraction and re-simulation) | everything passes |

**Which GDS.** `--gds FILE` signs off a GDS drawn elsewhere (top cell = the generator's `TOP`). Without it,
every step uses the block's own GDS and rebuilds it first when the generator, `aver_rect/magic.py`, the
cell netlist(s) or the PDK's Magic files (magicrc, tech files, device generator Tcl) are newer than it: a
stale GDS is never signed off (the step prints which file was newer). The make targets depend on the GDS too.

**LVS passes only when all of these hold**, read from the lvsdb and the PDK run's log, and the cell netlists: each
cell of the spec's `pins` (the block's cell; the hybrid's `hybrid_core` too) lists exactly those ports in that
order on its `.subckt` line (the PDK deck pairs pins by name and cannot see an order, but every user binds them by
position: the benches' XDUT lines, the symbol, the Verilog-A model, the generator's port order and so the LEF and
the extracted netlist; the failure names the ports that moved, e.g. `port order: .subckt rectifier RFP RFN VSS
VOUT, the block's pins (spec) are RFP RFN VOUT VSS: VOUT and VSS moved ...`); every circuit pair Match; every
schematic pin paired with a layout pin of the same name (a swapped, missing or floating pin label fails naming the
pin; a layout pin-layer label without a schematic pin is allowed only when it names the schematic net it sits on,
like the rectifier's X and Y, or that net inside a sub-cell instance the LVS flattens, like the hybrid's GN1 on
the schematic net `C.GN1` of instance XC); every net and device pair Match (a W, L or cap w/l/m difference shows
as `MatchWithWarning` and fails with the sizes, e.g. `device MN1 (sg13_hv_nmos) vs layout $1: MatchWithWarning: W
layout 5.5 vs schematic 6`; the deck compares W exactly: 6 vs 6.01 fails too); every MOS has the schematic's
finger count: the deck extracts one device per gate and combines parallel ones, comparing only the total W, so the
kit counts the gates combined into each layout device (the lvsdb keeps them) against the netlist's `ng` (e.g.
`device MP1 (sg13_hv_pmos) vs layout $3: fingers (ng) layout 4 vs schematic 3 (ng=3 in the cell netlist; W per
finger layout 3 vs schematic 4 um)`); no error entry in the lvsdb; and the log's `Outcome` line says PASS
("Comparison mode: FAIL" fails even when every pair reads Match, as it does for swapped pin labels). A crash, a
timeout or a missing lvsdb raises, never passes.

## Adding a block (phase 2: hybrid_rectifier, cascade, stimulator)

Write `layout/<block>.py` with `TOP` (= the cell's `.subckt` name), `DEVICES` ({model: count drawn,
dummies included}), `draw(work) -> aver_rect.magic.Tcl`, and optionally `CHECKS` ({name: KLayout-Python
code printing `RESULT {"ok": ..., "message": ...}`}), `CELLS` (netlists, when the block has more than
`spec/<block>.yaml`'s `cell`), `PNG` (relative to the repository), `LEF` (relative to `layout/`), `EXTRACT_CELL`
(a sub-cell that the top only instantiates and ties, extracted in its place: the hybrid's core, whose VA pin the
bench needs), `RESIM_PLAN`, `FAULTS`, and `PINS`, the top's port order, which must be the spec's `pins` (the spec
declares the block's pins once, and EXTRACT_CELL's too; the LVS holds the cell netlists against them, a test the
generator, LEF, benches, symbol and model). The area limit comes from the spec's `area` row. The
re-simulation runs the block's benches through the shared engine (`aver_rect.engine.run` with the extracted
netlist as the cell; `layout.resimulate` is the one place that calls it). Nothing in the sign-off module names
a block.

## Extraction: Magic `extresist` kept, KLayout-PEX tried

Both were run on the rectifier GDS (Dec 2026, this machine, shared with other jobs):

| | Magic 8.3 `extresist` (flattened copy) | KLayout-PEX 0.6.12 (`kpex --2.5D`, PyPI, Python 3.12) |
| --- | --- | --- |
| nets with resistance | 6/6 (`Nets extracted: 6 (1.000000)`) | 6/6 |
| MIM cap devices | 90/90 | **87/90** (its own LVS step: "Netlists don't match"; one plate lost per array) |
| R max pin → any node (Ω) VOUT / VSS / X / Y | 57 / 75 / 49 / 50 | 87 / 103 / 97 / 98 |
| C per net (fF) RFP / VOUT / VSS / X / Y | 261 / 201 / 1218 / 507 / 510 (R+C), C-only 146 / 172 / 696 / 376 / 378 | 151 / 175 / 946 / 382 / 384 |
| runtime | ~1 s per mode | `--mode R` 89 s; `--mode RC --blackbox` 136 s; `--mode RC` without blackbox: not done after 600 s (stopped) |
| robustness | crashes on IHP antenna diodes (we draw none); double-counts coupling C as grounded C in R+C (+112 fF on RFP/RFN/X/Y, < 0.3 % of the 40 pF caps) | without `--blackbox` the MIM caps are removed ("whiteboxed") and the R network has no caps at all; wells left out of the R network; second Python, 15 k-line netlist |
| simulated Vout, 1.5 V ss/wcs 125 °C (schematic 1.066 V) | 1.0415 V (PCE 68.6 %) | full netlist: no result within the bench's 180 s per point; after the same node merge (below) 1.0452 V (PCE 68.6 %), with 3 plates missing |

Kept: **Magic**. It is complete (every device, every net), fast enough to run on every sign-off and every
planted fault, needs no second Python, and its figures agree with KLayout-PEX to 4 mV in Vout. KLayout-PEX
lost one MIM plate per array on this layout and reported its own LVS mismatch; its RC netlist did not
simulate within the bench's timeout. Its installation is therefore not part of `make venv`; to repeat the
comparison: `/root/.pyenv/versions/3.12.1/bin/python -m venv build/kpex && build/kpex/bin/pip install
klayout-pex`, then `build/kpex/bin/kpex extract --pdk ihp-sg13g2 --gds build/layout/rectifier/rectifier.gds
--schematic build/layout/rectifier/lvs/rectifier/rectifier.cdl --cell rectifier --2.5D --mode RC
--blackbox True --out-dir build/kpex_out`.

**Simulated copy of the R+C netlist.** Magic writes ~1000 resistors, half of them below 0.1 Ω (plate
straps, via arrays); the full netlist took 60 s per bench point (the whole re-simulation hit the bench's
timeout). `layout.reduce_netlist` merges the nodes joined by less than `R_MERGE` = 1 Ω and sums parallel
devices (the 30 plates of an array on the same nodes -> m=30) and parallel R/C exactly: 993 -> 294 R,
331 -> 76 C; one bench point (3.0 V ss/wcs 125 °C) 63 s -> 17 s, side by side on this machine. The largest
pin-to-node resistance moves by at most 1.5 Ω (VSS 75.0 -> 73.5 Ω, X 49.2 -> 48.7 Ω), Vout by 0.3 mV
(1.5 V tt 27 °C) and 0.6 mV (3.0 V ss/wcs 125 °C). Both netlists are kept (`build/layout/<block>/pex_rc/<stem>/<top>_rc.spice` and `_rc_sim.spice`)
and the step reports the per-net R and C of both.

## Rectifier floorplan
* Three cap_cmim arrays (5 x 6 plates of 29.8 x 29.8 um each = 30 plates) side
  by side: CCP | CL | CCN. The generator joins rows only; columns are strapped
  by filling the 0.6 um Metal5 column gaps (bottom plate) and with 6 um
  TopMetal1 bridges per row (top plate). Top plate (TopMetal1) = RFP / VOUT / RFN.
* Transistor block under CL: NMOS row `D A B B A D` (nf=1 unit fingers, 3 um /
  0.45 um), PMOS row `D A B B A A B B A D` (3 um / 0.4 um). A = MN1/MP1 (D=X,
  G=Y), B = MN2/MP2 (D=Y, G=X): common centroid for both pairs. D = dummy:
  gate, drain, source, bulk on the row rail (VSS / VOUT).
* Each row sits inside its own ring; rails (Metal3) are via'ed onto the ring.
  Gates go up on Metal1, S/D down on the generator's Metal2 strips, onto Metal3
  tracks; X and Y are Metal4 columns at the block edges, then Metal4/Metal5 to
  the CCP / CCN bottom plates. VSS: Metal5 to the CL bottom plate; VOUT:
  TopMetal1 to the CL top plate.
* Pins RFP RFN VOUT (TopMetal1) and VSS (Metal5) are Magic ports -> pin purpose
  (126/25, 67/25). Labels inside generated device cells are erased before
  `gds write`. X / Y are net labels on Metal4 (names in LVS / PEX).

## Notes / traps met
* `hvsubconn_guard_draw` / `hvnwell_draw` (ThickGateOx rings) fail TGO.f
  (0.84 um TGO strip < 0.86); the LV tap rings are clean.
* Via pads must be larger than the via area or Magic's own DRC flags V*.c1
  (KLayout passes either way); now Magic DRC = 0 too.
* KLayout LVS drops fully shorted dummies from the layout netlist, so the CDL
  (made from cells/rectifier.spice by `make_cdl`) lists no dummies.
* Magic extraction ties a top-level port label only to top-cell paint: each pin
  label has a small patch of its metal painted in the top cell.
* Magic writes the X / Y net labels on the pin purpose (50/25): the LVS pin
  check accepts them because each names the schematic net it sits on.

## Cascade floorplan (layout/cascade.py, cells/cascade.spice)

    row B (stage 2)   CCP2 | CL2 | CCN2          5 x 6 plates of 29.8 um each, as the rectifier
    band (66 um)      limiter MOS + MIM plates | stage 1 | stage 2 (isolbox) | limiter resistor chain
    row A (stage 1)   CCP1 | CL1 | CCN1

* 484.2 x 444.6 um = 0.2153 mm2 (spec row `area` <= 0.25 mm2). Six arrays in two rows of three, 6 um apart;
  everything else in a 66 um band between the rows. TopMetal1 straps at the outer edges join CCP1/CCP2 (RFP)
  and CCN1/CCN2 (RFN) across the band; a TopMetal1 bus along the top of the band is VOUT (>= 1.64 um from the
  row-B plate tabs, TM1.b).
* Stages: the rectifier's rows (NMOS `D A B B A D`, PMOS `D A B B A A B B A D`, nf=1 fingers, dummies on the
  rail) in their own rings. Stage 1 (bulk VSS) sits low in the band: X1/Y1 Metal4 down to channel A, Metal5 onto
  the row-A coupling arrays; VSS Metal5 onto CL1's bottom plate, MID TopMetal1 onto CL1's top plate. Stage 2
  sits high: X2/Y2 to channel B and row B; MID (its NMOS rail and tap ring) Metal5 onto CL2's bottom plate and
  over to stage 1's MID; VOUT TopMetal1 onto CL2's top plate. Own check `centroid`: the four stage rows
  mirror-symmetric.
* Isolated p-well of stage 2: the PDK's KLayout PCell `isolbox` (nBuLay, 1.05 um NWell ring, n+ contact ring
  "O", Recog.diode over the ring, text "isolbox") around the stage-2 NMOS p-tap ring (1.9 um from the ring's
  centreline to the NWell ring). Its size follows from the ring: w=18.05u l=37.62u in cells/cascade.spice
  (a=679.041p p=111.34u in the CDL, as the PDK LVS extracts it). The n+ ring is tied by two Metal1 straps to the
  stage-2 PMOS n-well ring (VOUT). The PDK LVS extracts `isolbox` (S = MID, I = its own net, Bn = VSS) and the
  stage-2 NMOS with bulk MID; it connects nBuLay to nothing else, so `make_cdl` writes the isolbox's I terminal
  as a private net (`XISO_nbl`) and the own check `vout_tie` verifies the bias: the isolation ring's n+ tap is
  connected through metal to the VOUT pin and to no other pin (KLayout, flattened connectivity).
* Limiter (cells/ovlim.spice): the three long resistors are equal series segments of the PDK KLayout PCells
  `rhigh` / `rppd` (w=0.5u, b=0), one chain D -(RP 57 x 40.085u)- VOUT -(R1 43 x 39.73u)- G -(R2 32 x 38.27u)-
  VSS at 0.75 um pitch with Metal1 joints, in the right part of the band; boxes of pSD / EXTBlock / SalBlock (and
  nSD for rhigh) cover each group (the segments' own shapes leave pSD.b / EXTB.b notches at this pitch). The PDK
  LVS combines series segments (same w, ps, b) on both sides. MOS (M1, M3, 12 shunt fingers; M2) in a p-tap ring
  and an n-well ring, three MIM plates (XCB 33u: the Magic generator's 30 um limit is lifted by its wmax/lmax),
  Metal3 cross lines D / G / VSS along the bottom of the band to the resistor chain.
* Antenna (Ant.b, cumulative metal / gate <= 200): G has no diffusion (resistors, caps, M1's 9 um2 gate). XCB's
  TopMetal1 plate (~1060 um2) and XCT's Metal5 plate (~940 um2) are joined to each other by TopVia1 and to the gate
  network only on TopMetal1 (a jumper), so they are not on the gate before TopMetal1.

PDK KLayout PCells in a Magic build: `magic.pcells()` generates them (sg13g2_pycell_lib, /opt/eda/bin/python)
into a GDS library, `Tcl.read_cells()` reads it with `gds readonly true` and `Tcl.instance()` places them; Magic
writes their GDS unchanged. Needed because Magic's own output lacks layers the PDK LVS needs: its rhigh / rppd
come out without EXTBlock (111/0) and nSD (7/0) and are not extracted by the KLayout deck, and it cannot write
Recog.diode (99/31) nor the TEXT layer 63/0 (IHP-Open-PDK issue 1221). Magic's extraction reads them back as
rhigh / rppd with the drawn l (every segment), and extracts the stage-2 NMOS with bulk MID; it does not extract
an isolbox device (the C / R+C netlists have no isolation diode).

Planted layout faults (generator's `FAULTS`, run by `aver_rect.faults.run_layout_faults("cascade")`,
tests/test_layout_cascade.py): `s2_bulk_vout` (the isolated p-well's tap ring unhooked from MID and strapped to
the isolation ring, VOUT) -> PDK LVS fails naming S2.MN1/S2.MN2, MID and VOUT; `poly_space` -> PDK DRC Gat.b;
`nwell_untied` (the Metal1 ties of the isolation ring removed) -> `vout_tie` fails ("reaches pins none") while
the PDK LVS still matches.

## Hybrid floorplan (layout/hybrid.py, cells/hybrid.spice and its sub-cells)

    cap row (top 188.6 um) CCP | CL | CCN          5 x 6 plates of 29.8 um each, as the rectifier
    channel                X / Y Metal5 to CCP / CCN, VSS Metal5 and VOUT TopMetal1 up to CL
    T1 (switch tier)       bias P | bias N | pass N | switch N  D A B B A D | switch P  D A B B A A B B A D |
                           pass P | mode N (M1 0.6/30) | mode P           (switch rows' gap under CL's centre)
    T2 (comparators)       drvn1 out N | drvn1 P + cmpn1 load | drvn1.I1N D MI1 MB1 MI2 D drvn2.I1N | ... mirrored
                           drvp1 out P | drvp1 N + cmpp1 load | drvp1.I1P D MIP1 MB3 MIP2 D drvp2.I1P | ... mirrored
    T3 (bottom)            rhigh segments RB R1A R1B R2 RL | MIM CBN CBP CD C1P C1Q C2P C2Q |
                           pump N | V1 | VH | CA1 | CM

* 484.2 x 291.8 um = 0.1413 mm2 (spec row `area` <= 0.15 mm2; the band below the arrays is ~103 um). Every device
  of hybrid_core (VA = VOUT) is drawn; the generator reads the device list from the cell netlists (flattened) and
  stops when a device has no place or two.
  122 unit fingers (52 NMOS, 70 PMOS; the main switches 3 um fingers as the plain cell, hybrid_drvp's 6 um output
  pair as 3 x 2 um, everything else one finger as in the netlist), 4 switch-row and 4 matched-row dummies, 97 MIM
  plates, 232 rhigh segments.
* Switch rows: the rectifier's (NMOS `D A B B A D`, PMOS `D A B B A A B B A D`, dummies on the rail), A/B gates now
  GN1/GN2 and GP1/GP2 from the drivers. Every other transistor in a row of unit devices in a guard ring (p-tap
  ring, VSS, around NMOS; n-well + n-tap ring around PMOS, one per bulk net: VOUT, and the pump's V1, VH, CA1, CM).
* Comparator inputs: hybrid_cmpn's XMI (both) beside hybrid_bias's XMB1 (D MI1 MB1 MI2 D), hybrid_cmpp's XMIP (both)
  beside XMB3, same cell and orientation, at the row pitch. Each comparator output (DN1 DN2 EP1 EP2) has the input
  device, its load (XML / XMDIS) and the driver's first inverter within ~22 um, the drivers' later stages in rings
  of their own further out, and is routed on Metal5 alone (`Tiers.draw(direct=...)`: a small via stack on each
  terminal inside the ring, one Metal5 trunk, nothing of another net beside it): C-only 3.8-4.0 fF per net, R max
  ~59 ohm. The same nets on lanes and a column had 12-15 fF (19-27 fF with the drivers' later stages between).
* **The active mode is very sensitive to this capacitance** (measured, one point: A = 2.0 V, tt/typ 27 C, 20 kOhm,
  a one-point ngspice deck of the top cell with the bench's drive, load, timing and PCE measure): schematic PCE
  71.3 %, Vout 1.541 V; the schematic with 2 fF more on each of DN1 DN2 EP1 EP2: 63.0 %, with 4 fF more: 49.1 %.
  Extracted: C-only 29.6 % (Vout 1.196 V), R+C 26.6 % (Vout 1.202 V); the C-only netlist without any parasitic C
  70.5 % (connectivity and devices right), without the ~4 fF of wiring on DN* / EP* 55.6 %, without that of DN* /
  EP* and GN* / GP* 61.3 %. The
  comparator's pull-up / pull-down is 3*I0 with I0 = (VOUT - Vsg)/RB: a slower comparator turns the switches off
  late, Vout falls, I0 falls with it, the comparator gets slower still. Open for the circuit: the cells assume ~4 fF
  on these nodes in total; a layout adds ~4 fF of wiring.
* Routing of every other net (`magic.Tiers`): gates leave the ring upwards (Metal1, then Metal2 over the ring),
  drains / sources / the ring tap / resistor ends / MIM plate taps downwards on Metal2 or Metal1, onto Metal3 lanes
  (0.3 um, pitch 0.9 um) beside the ring, one lane per net and region, packed left edge first; every net in more
  than one region gets one Metal4 column at its own x. X / Y / VSS / VOUT columns run up to the channel below the
  caps.
* Resistors: the cells are unchanged: XRB 930u, XR1A 145u, XR1B 296u, XR2 1640u, XRL 1521u are drawn as 48 / 8 / 16 /
  82 / 78 equal series segments (19.375 / 18.125 / 18.5 / 20 / 19.5 um; even counts, so both ends are at the
  bottom) of the PDK KLayout PCell `rhigh` (w 0.5 um, b 0) at 0.75 um pitch, with cascade's pSD / nSD / EXTBlock /
  SalBlock covers. The PDK LVS combines the series segments and matches the single schematic resistors (same total
  l). The extracted netlist keeps the segments: their heads add 0.50 % to each resistance (ngspice, res_typ 27 C:
  930u single 3.0118 MOhm, 48 x 19.375u 3.0268 MOhm); the mode divider's ratio does not move (all five +0.5 %), the
  bias current I0 falls by ~0.5 %.
* Own checks: `centroid` (a closed tap ring holding only 3 um fingers is a switch row; exactly one NMOS row of 6 and
  one PMOS row of 10, each mirror-symmetric) and `matched` (from the layout's own connectivity, resistor poly left
  out: each diode-connected reference with the same-size fingers on its gate net whose drains / sources avoid its
  gate and rail nets; two groups of reference + 2 inputs, same W / L and outline, one line, equal distance, no gate
  between, a dummy beyond each input).
* Planted layout faults (generator's `FAULTS`, tests/test_layout_hybrid.py): `gn1_open` (the Via3 joining hybrid_drvn
  XDN1's output lane to the GN1 column removed) -> PDK LVS fails naming C.GN1, C.MN1, C.TN1, C.SN1; `poly_space` ->
  PDK DRC Gat.b; `switch_moved` (one NMOS switch finger moved 0.2 um) -> `centroid`; `input_moved` (XCN2.XMI moved
  0.2 um) -> `matched`.

Traps met on the hybrid:
* The Magic generator's drain / source Metal1 of a finger narrower than 0.5 um is below the M1.d minimum area
  (0.3 um: 0.3 x 0.21 um): `Tiers` paints a 0.3 x 0.4 um patch over each.
* Two 0.52 um via pads closer than ~0.73 um on a narrower Metal3 lane leave a notch below the M3.b space: pads
  closer than 1 um on one lane are joined.
* The PDK LVS flattens the schematic's sub-cell instances and names their nets `C.GN1` (instance XC, the X dropped):
  an internal net label in the layout is accepted when the LVS pairs its net with that name.
* Magic cuts a Metal4 column into pieces at its via pads in the GDS: a fault edit that looks for "the column under a
  label" has to use the merged region.
* The bench instantiates `hybrid_core` with VA (the auxiliary circuits' supply) on an ammeter from VOUT. The layout
  is therefore two cells, as the netlist: `hybrid_core` holds every device, with VA on its own Metal4 column one
  pitch beside the VOUT column (the nearest free x: `Tiers` moves a fixed column off a stack's pad) and the aux
  PMOS rings on VA; the top `hybrid` holds the core and one Metal4 jumper VA-VOUT in the channel. The sign-off
  extracts the core (the generator's `EXTRACT_CELL`: flattened core, its own pin order RFP RFN VOUT VSS VA, the top's
  subckt from cells/hybrid.spice appended), so the aux-current row is judged after extraction too. The PDK LVS
  runs flat: the core's VA text would name the tied net `VA,VOUT` and fail its port check, so the build keeps the
  VA text on the pin purpose (50/2) only, where Magic still reads it as the core's port and the LVS reads no name
  (`layout._core_pins_on_pin_purpose`). Deep-mode LVS was tried: it pairs `hybrid_core`, but keeps the fully
  shorted dummies (their device cells are flattened after the simplification) and reads NoMatch. Fault
  `va_untied` (the jumper removed) -> PDK LVS (the VOUT pin loses its net).
* **Extracted re-simulation of this layout** (C-only, the kit's bench at tt/typ 27 C, `python -m aver_rect run
  --block hybrid --temps 27 --cell build/layout/hybrid/pex_c/hybrid/hybrid_c_sim.spice`): PCE 21.5 / 65.3 / 29.6 /
  47.3 / 58.3 % at 1.0 / 1.5 / 2.0 / 2.5 / 3.0 V (Vout 0.218 / 1.098 / 1.196 / 1.736 / 2.265 V; mode 0.71 / 0.00 /
  1 / 1 / 1). It fails pce_active (2.0-3.0 V: the comparator speed above) and does not start at 1.0 V, where the
  schematic stays passive at 66 %: the pump's pumping nodes carry 33-35 fF of wiring against their 20 fF caps, so
  VH and PEN stay at VOUT and the pass switches never turn on (docs/design/hybrid/REPORT.md). Open: the pump's
  nodes must come down to ~6 fF (pump beside its caps, short P/Q wiring), or a pump sized for the drawn C that
  stops at its target instead of feeding the clamps.

## Planted faults (`make faults`, tests/test_faults.py)
Each made by a script from the good GDS (or netlist / generator copy) and caught by its own check with a
message naming what is wrong; see `aver_rect/faults.py` for the list and `build/faults/faults.json` for the
last run. A numeric gate is planted at its edge: `poly_space` draws GatPoly one grid step (5 nm) under the deck's
Gat.b space and must be caught, `poly_space_at_rule` draws it exactly at the space and must pass DRC. The other
layout gates with a number (area against the spec row, the common-centroid and matched-pair 5 nm tolerances) are
held one step either side of their limits on small GDS files in tests/test_layout_limits.py.

Outputs: build/layout/<block>/ (GDS, magic/, drc/, lvs/, ring/, pex_c/, pex_rc/, resim/; ignored).
Committed views: layout/views/<block>.lef, docs/img/<block>_layout.png (rectifier, cascade, hybrid).
