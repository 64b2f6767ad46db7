* stim_nor2 — static CMOS 2-input NOR for the stimulator's control logic
* Pins: A B inputs, Y output, VDD, VSS
.subckt stim_nor2 A B Y VDD VSS
XP1 X A VDD VDD sg13_hv_pmos w=4u l=0.4u
XP2 Y B X VDD sg13_hv_pmos w=4u l=0.4u
XN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XN2 Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends stim_nor2
