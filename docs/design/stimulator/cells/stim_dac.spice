* stim_dac — 4-bit binary-weighted cascoded NMOS current DAC, sinking 5 uA x code into pin OUT
* Pins: OUT  DAC output (to the H-bridge)     A  reference node: 1 uA sunk here (from stim_bias)
*       EN0..EN3 bit enables (logic)         PD power-down (high: reference nodes pulled to VSS)
*       PDB  inverse of PD                   VSS ground/substrate
* Reference: A (cascode gates) -> R -> B (mirror gates, diode via the reference cascode).
* Self-biased wide-swing cascode: Vds(mirror) = Vgs(mirror) + I*R - Vgs(cascode).
* R = rppd 0.5u x 1100u (~0.57 MOhm, low TC, +-10 % corner): I x R ~0.56 V, so V(A) = Vgs(mirror) + I x R
* ~1.45 V. A also biases the bridge (the anodic return follower and the DAC-side cascodes, stim_bridge):
* VRET = V(A) - Vgs(follower) ~0.5 V, flat over temperature and corners (the two Vgs cancel, I x R is trimmed
* current x rppd). The unit cascodes then work mostly in triode: the bridge cascodes hold the DAC node at
* ~VRET in both phases, so every unit's mirror sees the same Vds in both phases.
* Ratio: reference = 1 uA in stim_ref, bit k = 5*2^k E (5, 10, 20, 40 uA); E in stim_unit.spice.
.subckt stim_dac OUT A EN0 EN1 EN2 EN3 PD PDB VSS
XREF B B PDB A VSS stim_ref
XR A B VSS rppd w=0.5u l=1100u
* A hold capacitor: NMOS gate 20u x 10u (~0.85 pF at A ~1.45 V), with the 76 cascode gates ~1.5 pF on A
XCA VSS A VSS VSS sg13_hv_nmos w=20u l=10u
XB0 OUT B EN0 A VSS stim_unit n=5
XB1 OUT B EN1 A VSS stim_unit n=10
XB2 OUT B EN2 A VSS stim_unit n=20
XB3 OUT B EN3 A VSS stim_unit n=40
* power-down: both reference nodes to ground, every mirror off
XPDA A PD VSS VSS sg13_hv_nmos w=1u l=0.5u
XPDB B PD VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends stim_dac
