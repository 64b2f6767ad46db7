# Design studies of the phase-2 blocks (not signed off)

Circuit studies done with standalone ngspice decks before each block joins the kit: the candidate cells (one
subcircuit per file, PDK devices only) and the study's report with the figures it measured and how. They are
inputs to the phase-2 issues, not results of the kit: a block counts only once its spec, cells, benches and layout
are in the kit and its figures come from `make datasheet` (the same rows re-measured by the engine, over corners,
Monte Carlo, and after R+C extraction). The study scripts stayed in the study area and are not part of the kit.

| folder | issue | state |
|---|---|---|
| `cascade/` | two-stage cascade with an over-voltage limiter | now a kit block (`spec/cascade.yaml`, `cells/cascade.spice`, `layout/cascade.py`); the study's cells here are the pre-layout versions (the kit's `ovlim` draws its resistors as series segments, the isolbox is sized from the layout) |
| `hybrid/` | hybrid rectifier (amplifiers from the harvested rail drive the switches; mode control) | a kit block (`spec/hybrid.yaml`, `cells/hybrid*.spice`, `layout/hybrid.py`: DRC 0, LVS match) that fails after extraction and, at res_bcs hot 2.0 V, on the schematic; `hfix/` is the study of the extracted failure: a parasitic-aware check (the layout's C lumped on the schematic, reproduces the extracted 26.7 % at 2.0 V), the measured switch-edge delays, and a candidate (bias x2, comparator loads 8·I0, NAND/NOR drivers, 10 µm pump caps) that still fails pce_active at the slow corners, pce_vs_plain, the aux row and stress with the lumped C: the drive needs another architecture or a layout with the drivers beside their switches |
| `stimulator/` | stimulator with its own reference, trim, blocked illegal states, safe phases | early candidate cells in `cells/`; `stim14.patch` holds the block as far as it got, as one diff against main (`git apply docs/design/stimulator/stim14.patch`; the LEF view is rebuilt by `make gds BLOCK=stimulator`): own trimmed reference (the trim resistor's rhigh/rppd mix rebalanced, fixed part 50 % rhigh, units 75 %, every segment whole units), IREF pin gone, new rows (imbalance 50–200 µs, excursion, control states, start-up) with reasons, benches, the cascade's system bench re-wired, and the layout (`layout/stimulator.py`: DRC 0, LVS match with all 18 pins, rings, `dac_centroid`, `ref_matched`, four planted faults caught, 0.2016 mm²). Measured (its `docs/stimulator_notes.md`): accuracy after trim −4.18 % worst (ff/typ/bcs 125 °C, 2.0 V, code 15; was −5.042 %) over 15 corners × 3 temperatures × 2 supplies on codes 1/2/4/8/15, every other row passing there; short form and 30-run Monte Carlo pass. Not on main as the kit's block: no full `--corners all` (every code), no 300-run Monte Carlo, no extracted re-simulation, no `make datasheet`; applying it makes `docs/datasheet_stimulator.md` and the cascade's system section stale (both need their `make datasheet`) |
