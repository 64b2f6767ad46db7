# rectifier layout (IHP SG13G2)

Generated, never hand-drawn: `aver_rect/layout.py` writes a Magic Tcl script
(`build/layout/magic/rectifier.tcl`) and runs Magic 8.3 in batch. Only PDK
generators/procs are used: `magic::gencell sg13g2::sg13_hv_nmos / sg13_hv_pmos /
cap_cmim`, `sg13g2::subconn_guard_draw` (p+ tap ring) and `sg13g2::nwell_draw`
(n-well + n+ tap ring). Routing is plain Metal1..TopMetal1 paint.

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2      # the module sets these itself as well
    python -m aver_rect.layout all               # gds drc lvs ring area pex png, ~40-55 s
    python -m aver_rect.layout {gds,drc,lvs,ring,pex,area,png}
    python -m pytest -q tests/test_layout.py     # ~55 s

Exit code 0 only if DRC = 0, LVS match, ring check ok and area <= 0.15 mm².

## Floorplan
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
  `gds write`. X / Y are plain Metal4 net labels (names in LVS / PEX).

## Notes / traps met
* `hvsubconn_guard_draw` / `hvnwell_draw` (ThickGateOx rings) fail TGO.f
  (0.84 um TGO strip < 0.86); the LV tap rings are clean.
* Via pads must be larger than the via area or Magic's own DRC flags V*.c1
  (KLayout passes either way); now Magic DRC = 0 too.
* KLayout LVS drops fully shorted dummies from the layout netlist, so the CDL
  (made from cells/rectifier.spice by `make_cdl`) lists no dummies.
* Magic extraction ties a top-level port label only to top-cell paint: each pin
  label has a small patch of its metal painted in the top cell.

Outputs: build/layout/ (GDS, .mag, ext, lyrdb, lvsdb, PEX netlist; ignored).
Committed views: layout/views/rectifier.lef, docs/img/rectifier_layout.png.
