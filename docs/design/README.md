# Design studies of the phase-2 blocks (not signed off)

Circuit studies done with standalone ngspice decks before each block joins the kit: the candidate cells (one
subcircuit per file, PDK devices only) and the study's report with the figures it measured and how. They are
inputs to the phase-2 issues, not results of the kit: a block counts only once its spec, cells, benches and layout
are in the kit and its figures come from `make datasheet` (the same rows re-measured by the engine, over corners,
Monte Carlo, and after R+C extraction). The study scripts stayed in the study area and are not part of the kit.

| folder | issue | state |
|---|---|---|
| `cascade/` | two-stage cascade with an over-voltage limiter | now a kit block (`spec/cascade.yaml`, `cells/cascade.spice`, `layout/cascade.py`); the study's cells here are the pre-layout versions (the kit's `ovlim` draws its resistors as series segments, the isolbox is sized from the layout) |
| `hybrid/` | hybrid rectifier (amplifiers from the harvested rail drive the switches; mode control) | early candidate cells; the kit block (`spec/hybrid.yaml`, `cells/hybrid*.spice`) starts from them with the mode control re-centred and filtered, its currents and the bias cut, and the pump stopped in active mode; no layout yet |
| `stimulator/` | stimulator with its own reference, trim, blocked illegal states, safe phases | early candidate cells; the block is being built on branch `stim14` (not on main yet: full corner datasheet and R+C extraction open) |
