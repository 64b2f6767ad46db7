* stim_inv — static CMOS inverter for the stimulator's control logic (VDD domain, 2.0-3.3 V)
* Pins: A input, Y output, VDD, VSS
.subckt stim_inv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends stim_inv
