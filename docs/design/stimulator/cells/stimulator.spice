* stimulator — 4-bit biphasic current stimulator with its own trimmed current reference
* 5 uA LSB (codes 0-15, up to 75 uA), VDD 2.0-3.3 V, electrode 1 kOhm + 10 nF (bench).
* Pins: VDD VSS        supply, ground/substrate
*       B0 B1 B2 B3    code bits (B0 = LSB)
*       PHC PHA        cathodic / anodic phase requests (high active; both high = neither, blocked in logic)
*       SHORT          electrode shorting (high active; blocks both phases)
*       PD             power-down (high: DAC reference and return bias off, phases blocked; core keeps running)
*       T0 .. T5       reference trim (set once, production test): I_ref rises with the code T = sum Tk 2^k
*       ELA ELB        electrode. Cathodic: current pulled out of ELA, ELB tied to VDD (also between phases).
*                      Anodic: current pulled out of ELB, ELA held at VRET ~0.5 V (source follower).
* Leaf cells (one subcircuit per file): stim_core, stim_rtrim, stim_bias, stim_dac, stim_ref, stim_unit,
* stim_bridge, stim_logic, stim_inv, stim_nor2, stim_nor3.
.include stim_rtrim.spice
.include stim_core.spice
.include stim_bias.spice
.include stim_unit.spice
.include stim_ref.spice
.include stim_dac.spice
.include stim_bridge.spice
.include stim_inv.spice
.include stim_nor2.spice
.include stim_nor3.spice
.include stim_logic.spice
.subckt stimulator VDD VSS B0 B1 B2 B3 PHC PHA SHORT PD T0 T1 T2 T3 T4 T5 ELA ELB
XCORE VDD VSS PG T0 T1 T2 T3 T4 T5 stim_core
XBIAS PG A PD PDB VDD VSS stim_bias
XLOG PHC PHA SHORT PD B0 B1 B2 B3 PCE PAE PBB NBE EN0 EN1 EN2 EN3 PDB VDD VSS stim_logic
XDAC DAC A EN0 EN1 EN2 EN3 PD PDB VSS stim_dac
XBR ELA ELB DAC PCE PAE PBB NBE SHORT A VDD VSS stim_bridge
.ends stimulator
