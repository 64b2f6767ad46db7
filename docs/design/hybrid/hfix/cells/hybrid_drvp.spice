* hybrid_drvp - gate driver of a PMOS rectifier switch (candidate of issue 12's layout fix, not signed off)
* Pins: IN G VOUT VSS EN ENB K.  G = NOT N1 = IN's complement path as in hybrid_drvn (G low = switch on while
*       IN is high); high impedance while EN is low.  K: the output pull-down's gate (NG), unused here.
* Why changed: as hybrid_drvn (NAND / NOR output gating, break-before-make, no series enables); first inverter
* skewed high as before, twice the old size.
.subckt hybrid_drvp IN G VOUT VSS EN ENB K
XI1N N1 IN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XI1P N1 IN VOUT VOUT sg13_hv_pmos w=1.2u l=0.4u ng=1
XPAP PG N1 VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u ng=1
XPBP PG EN VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
XPAN PG N1 PS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XPBN PS EN VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XNAP NS ENB VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XNBP K N1 NS VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XNAN K N1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNBN K ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XOP G PG VOUT VOUT sg13_hv_pmos w=6u l=0.4u ng=3
XON G K VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends hybrid_drvp
