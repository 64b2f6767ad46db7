* hybrid_drvn - gate driver of an NMOS rectifier switch (input D of hybrid_cmpn)
* Pins: IN G VOUT VSS ENA ENAB.  G = NOT IN while ENA is high (G high = switch on while D is low);
*       high impedance while ENA is low (passive mode: the gate is driven through its pass switch).
* First inverter skewed low (strong NMOS, weak PMOS, trip ~0.45 V): the turn-off edge (D rising) is
* caught early; the output pull-down, which turns the switch off, is the strong side.
.subckt hybrid_drvn IN G VOUT VSS ENA ENAB
XI1N N1 IN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI1P N1 IN VOUT VOUT sg13_hv_pmos w=0.4u l=0.4u ng=1
XI2N N2 N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI2P N2 N1 VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u ng=1
XOPS OP N2 VOUT VOUT sg13_hv_pmos w=3u l=0.4u ng=1
XOPE G ENAB OP VOUT sg13_hv_pmos w=3u l=0.4u ng=1
XONS ON N2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XONE G ENA ON VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends hybrid_drvn
