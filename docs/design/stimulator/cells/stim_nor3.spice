* stim_nor3 — static CMOS 3-input NOR for the stimulator's control logic (VDD domain, 2.0-3.3 V)
* Pins: A B C inputs, Y output, VDD, VSS. PMOS stack 3 x 6u/0.4u (pull-up comparable to stim_nor2's).
.subckt stim_nor3 A B C Y VDD VSS
XP1 X1 A VDD VDD sg13_hv_pmos w=6u l=0.4u
XP2 X2 B X1 VDD sg13_hv_pmos w=6u l=0.4u
XP3 Y C X2 VDD sg13_hv_pmos w=6u l=0.4u
XN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XN2 Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
XN3 Y C VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends stim_nor3
