* stim_core — the stimulator's current reference: self-biased Vgs/R loop, I = Vgs(MN1) / R, with start-up
* Pins: VDD VSS     PG  PMOS mirror gate (output: every PMOS copy of the core current uses it)
*       T0..T5     trim bits of the resistor (stim_rtrim)
* Loop: MN1 (2u/8u, weak inversion at 0.25 uA) sets V(X) = Vgs1; MN2 (follower) forces V(X) across R and
* returns I(R) through the PMOS diode MP2; MP1 copies it into MN1. I = Vgs1(I) / R = 0.25 uA after trim.
* Start-up: SU is pulled up by MPS1..8 (8 x 0.5u/100u in series, gate at VSS:
* 12-76 nA over corners, -40...125 C, 2.0-3.3 V) and pulled down by MNS2 (gate X,
* sized as MN1: ~0.25 uA when running); while the core is off SU is high and MNS3 pulls PG down into X (into the resistor, so the loop
* is driven towards its operating point: pulling PG to VSS instead starved MN2 and latched a wrong state).
.subckt stim_core VDD VSS PG T0 T1 T2 T3 T4 T5
XMP1 Y PG VDD VDD sg13_hv_pmos w=2u l=20u
XMP2 PG PG VDD VDD sg13_hv_pmos w=2u l=20u
XMN1 Y X VSS VSS sg13_hv_nmos w=2u l=8u
XMN2 PG Y X VSS sg13_hv_nmos w=2u l=2u
XR X T0 T1 T2 T3 T4 T5 VSS stim_rtrim
* loop compensation / hold at the high-impedance node Y: NMOS gate capacitor 12u x 10u (~0.5 pF, 4.3 fF/um2 in
* inversion at Y ~1.5 V); a MIM cap here (0.5 pF behind the model's 55 mOhm) left the node numerically stiff
XCY VSS Y VSS VSS sg13_hv_nmos w=12u l=10u
* start-up
XMPS1 S1 VSS VDD VDD sg13_hv_pmos w=0.5u l=100u
XMPS2 S2 VSS S1 VDD sg13_hv_pmos w=0.5u l=100u
XMPS3 S3 VSS S2 VDD sg13_hv_pmos w=0.5u l=100u
XMPS4 S4 VSS S3 VDD sg13_hv_pmos w=0.5u l=100u
XMPS5 S5 VSS S4 VDD sg13_hv_pmos w=0.5u l=100u
XMPS6 S6 VSS S5 VDD sg13_hv_pmos w=0.5u l=100u
XMPS7 S7 VSS S6 VDD sg13_hv_pmos w=0.5u l=100u
XMPS8 SU VSS S7 VDD sg13_hv_pmos w=0.5u l=100u
XMNS2 SU X VSS VSS sg13_hv_nmos w=2u l=8u
XMNS3 PG SU X VSS sg13_hv_nmos w=1u l=1u
.ends stim_core
