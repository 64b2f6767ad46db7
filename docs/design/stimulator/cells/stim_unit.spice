* stim_unit — one cascoded, switched mirror branch of the stimulator DAC: n elementary devices in parallel
* Pins: D  output (cascode drain)    G  mirror gate (reference node B)
*       SW bit switch gate (logic)    CG cascode gate (reference node A)    VSS ground/substrate
* Elementary device E (1 uA at the mirror's operating point): mirror 2u/10u (20 um^2, Vov ~0.2 V),
* bit switch 2u/0.5u, cascode 2u/1u. Parameter n = number of E in parallel (ref 1, LSB 5, MSB 40).
.subckt stim_unit D G SW CG VSS n=1
XM N1 G VSS VSS sg13_hv_nmos w=2u l=10u m={n}
XS N2 SW N1 VSS sg13_hv_nmos w=2u l=0.5u m={n}
XC D CG N2 VSS sg13_hv_nmos w=2u l=1u m={n}
.ends stim_unit
