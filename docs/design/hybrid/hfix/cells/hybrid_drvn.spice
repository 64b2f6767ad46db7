* hybrid_drvn - gate driver of an NMOS rectifier switch (candidate of issue 12's layout fix, not signed off)
* Pins: IN G VOUT VSS EN ENB K.  G = NOT IN while EN is high; high impedance while EN is low (passive mode).
*       K: the output pull-up's gate (PG), brought out so that a comparator could use the state (unused here).
* Why changed: with the layout's wiring (N1 ~15 fF, N2 ~16 fF, OP/ON ~12 fF, G ~65 fF) the old chain with its
* series enables in the output stage took ~2-3 ns and its crowbar was a large part of the auxiliary current.
* Now: inverter (twice the old size, same skew) -> NAND(N1, EN) for the output PMOS and NOR(N1, ENB) for the
* output NMOS: no series device in the output stage (half the gate area for the same drive) and break-before-make
* by construction (the output PMOS's gate rises through one PMOS, the NMOS's through two in series: at turn-off
* the PMOS lets go first; at turn-on the NMOS's gate falls through one NMOS, the PMOS's through two).
.subckt hybrid_drvn IN G VOUT VSS EN ENB K
XI1N N1 IN VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XI1P N1 IN VOUT VOUT sg13_hv_pmos w=0.8u l=0.4u ng=1
XPAP K N1 VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u ng=1
XPBP K EN VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
XPAN K N1 PS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XPBN PS EN VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XNAP NS ENB VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XNBP NG N1 NS VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XNAN NG N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNBN NG ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XOP G K VOUT VOUT sg13_hv_pmos w=3u l=0.4u ng=2
XON G NG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends hybrid_drvn
