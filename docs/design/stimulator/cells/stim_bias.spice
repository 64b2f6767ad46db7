* stim_bias — copy of the reference current into the DAC's reference node A
* Pins: PG   core PMOS gate (stim_core)     A   DAC reference node (1 uA sunk there while PD is low)
*       PD PDB  power-down and inverse (PD high: copy off)     VDD VSS
* MPA: 4 x the core's 2u/20u -> 1.00 uA (0.25 uA core).
* Power-down switch: transmission gate. A lone PMOS (gate at VSS, source at A ~1.1-1.5 V) nearly turned off when
* the DAC's bit switching kicked A down by 0.4 V, and the mirror output then had nowhere to go.
.subckt stim_bias PG A PD PDB VDD VSS
XMPA NA PG VDD VDD sg13_hv_pmos w=2u l=20u m=4
XSA A PD NA VDD sg13_hv_pmos w=2u l=0.4u
XSAN A PDB NA VSS sg13_hv_nmos w=2u l=0.5u
.ends stim_bias
