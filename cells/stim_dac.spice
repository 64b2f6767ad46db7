* stim_dac — 4-bit binary-weighted cascoded NMOS current DAC, sinking 5 uA x code into pin OUT
* Pins: OUT  DAC output (to the H-bridge)     IREF reference-current input (1 uA sunk, from outside)
*       EN0..EN3 bit enables (logic)         PD power-down (high: reference gates pulled to VSS)
*       PDB  inverse of PD                   VSS ground/substrate
* Reference: IREF -> node A (cascode gates) -> rhigh R (~400 kOhm) -> node B (mirror gates, diode via the
* reference cascode). Self-biased wide-swing cascode: Vds(mirror) = Vgs(mirror) + I*R - Vgs(cascode).
* Ratio: reference = 1 uA in stim_ref (one 3-finger 2u/30u mirror: the W/L of one E, 9x its area, for
* matching), bit k = 5*2^k E (5, 10, 20, 40 uA); E in stim_unit.spice.
.subckt stim_dac OUT IREF EN0 EN1 EN2 EN3 PD PDB VSS
XREF B B PDB IREF VSS stim_ref
XR IREF B VSS rhigh w=0.5u l=147u
XB0 OUT B EN0 IREF VSS stim_unit n=5
XB1 OUT B EN1 IREF VSS stim_unit n=10
XB2 OUT B EN2 IREF VSS stim_unit n=20
XB3 OUT B EN3 IREF VSS stim_unit n=40
* power-down: both reference nodes to ground, every mirror off
XPDA IREF PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XPDB B PD VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends stim_dac
