* stim_ref — reference branch of the stimulator DAC: one larger-area mirror device at the elementary W/L
* Pins: D  output (cascode drain)    G  mirror gate (reference node B)
*       SW switch gate (always on: PDB)  CG cascode gate (reference node A)    VSS ground/substrate
* Mirror: 3 fingers of 2u/30u (W/L = 6u/30u = 1/5, the elementary device E's 2u/10u): same finger width as
* every output device (no narrow-width offset: a 4u/20u device measured ~-5 %, a 3x3 series-parallel stack of
* E ~-3 %), same W/L so it carries 1 uA at the outputs' gate voltage, and 180 um^2 of gate (9 E):
* sigma(I)/I of the reference falls by 3 against one E. Switch and cascode as in one E (1 uA).
.subckt stim_ref D G SW CG VSS
XM N1 G VSS VSS sg13_hv_nmos w=2u l=30u m=3
XS N2 SW N1 VSS sg13_hv_nmos w=2u l=0.5u
XC D CG N2 VSS sg13_hv_nmos w=2u l=1u
.ends stim_ref
