* stimulator — 4-bit biphasic current stimulator, 5 uA LSB (codes 0-15, up to 75 uA), VDD 2.0-3.3 V
* Pins: VDD VSS        supply, ground/substrate
*       IREF           reference current input: 1 uA (+/-1 %) sunk from an external source, always on
*       B0 B1 B2 B3    code bits (B0 = LSB)
*       PHC PHA        cathodic / anodic phase enables (high active, never both high)
*       SHORT          electrode shorting (high active)
*       PD             power-down (high: reference and DAC off, IREF shunted to VSS)
*       ELA ELB        electrode (cathodic: current pulled out of ELA; anodic: out of ELB)
* The bit enables are ENk = Bk AND (PHC OR PHA): the DAC draws no current outside the phases.
* Leaf cells: stim_unit, stim_ref, stim_dac, stim_bridge, stim_inv, stim_nor2 (one subcircuit per file).
.include stim_unit.spice
.include stim_ref.spice
.include stim_dac.spice
.include stim_bridge.spice
.include stim_inv.spice
.include stim_nor2.spice
.subckt stimulator VDD VSS IREF B0 B1 B2 B3 PHC PHA SHORT PD ELA ELB
XIPD PD PDB VDD VSS stim_inv
XIPC PHC PHCB VDD VSS stim_inv
XIPA PHA PHAB VDD VSS stim_inv
XACT PHC PHA ACTB VDD VSS stim_nor2
XI0 B0 B0B VDD VSS stim_inv
XI1 B1 B1B VDD VSS stim_inv
XI2 B2 B2B VDD VSS stim_inv
XI3 B3 B3B VDD VSS stim_inv
XE0 B0B ACTB EN0 VDD VSS stim_nor2
XE1 B1B ACTB EN1 VDD VSS stim_nor2
XE2 B2B ACTB EN2 VDD VSS stim_nor2
XE3 B3B ACTB EN3 VDD VSS stim_nor2
XDAC DAC IREF EN0 EN1 EN2 EN3 PD PDB VSS stim_dac
XBR ELA ELB DAC PHC PHA PHCB PHAB SHORT VDD VSS stim_bridge
.ends stimulator
