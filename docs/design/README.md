# Design studies of the phase-2 blocks (not signed off)

Circuit studies done with standalone ngspice decks before each block joins the kit: the candidate cells (one
subcircuit per file, PDK devices only) and the study's report with the figures it measured and how. They are
inputs to the phase-2 issues, not results of the kit: a block counts only once its spec, cells, benches and layout
are in the kit and its figures come from `make datasheet` (the same rows re-measured by the engine, over corners,
Monte Carlo, and after R+C extraction). The study scripts stayed in the study area and are not part of the kit.

| folder | issue | state |
|---|---|---|
| `cascade/` | two-stage cascade with an over-voltage limiter | every proposed row passes in the study over 5 MOS × 3 CAP × −40/27/125 °C (isolated p-well stage 2); no layout, not in the kit yet |
| `hybrid/` | hybrid rectifier (amplifiers from the harvested rail drive the switches; mode control) | study in progress at this stop: candidate cells only (variant a: comparators drive the PMOS gates, `hybrid_rectifier_p`; variant b: NMOS and PMOS gates, `hybrid_rectifier_np`); no figures reported yet |
| `stimulator/` | stimulator with its own reference, trim, blocked illegal states, safe phases | study in progress at this stop: candidate cells only (reference with trim, logic, bridge); no figures reported yet |
