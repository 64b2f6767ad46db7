* hybrid_drvp - gate driver of a PMOS rectifier switch (input E of hybrid_cmpp)
* Pins: IN G VOUT VSS ENA ENAB.  G = NOT IN while ENA is high (G low = switch on while E is high);
*       high impedance while ENA is low (passive mode: the gate is driven through its pass switch).
* First inverter skewed high (strong PMOS, weak NMOS, trip ~VOUT-0.5 V): the turn-off edge (E falling)
* is caught early; the output pull-up, which turns the switch off, is the strong side.
* The 6 um output pair is 3 fingers of 2 um (ng=3, as drawn: the only 3 um fingers are the switch rows').
.subckt hybrid_drvp IN G VOUT VSS ENA ENAB
XI1N N1 IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XI1P N1 IN VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u ng=1
XI2N N2 N1 VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XI2P N2 N1 VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u ng=1
XOPS OP N2 VOUT VOUT sg13_hv_pmos w=6u l=0.4u ng=3
XOPE G ENAB OP VOUT sg13_hv_pmos w=6u l=0.4u ng=3
XONS ON N2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XONE G ENA ON VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends hybrid_drvp
