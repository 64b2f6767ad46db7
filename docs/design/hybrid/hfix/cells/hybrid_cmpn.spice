* hybrid_cmpn - common-gate comparator for an NMOS switch (candidate of issue 12's layout fix, not signed off)
* Pins: X      the switch's drain node (coupled RF node)
*       D      output (to hybrid_drvn): ~X while X is below the trip, rises to VOUT above it
*       VOUT VSS supply, ground;  VBN VBP bias from hybrid_bias;  ENA: in passive mode MDIS holds D at VOUT
* Why changed: the layout adds ~4-6 fF of wiring to D (device metal and via stacks, the floor). D was slewed by
* 2*I0 (3*I0 load, I0 ~0.26 uA at Vout 1.5 V): the switch turned off 7.8 ns late at 3.0 V, tt (lumped layout C),
* and the active mode collapsed at 2.0 V. Now MI is twice MB1's old width (MB1 doubled too: same trip ratio, more
* current in MI at turn-on) and the load is 8*I0 (ML 8u = 8 x MB3 1u): trip at X = -n*Ut*ln8 ~ -75 mV (earlier
* by ~0.5 ns, which covers part of the driver's delay) and 7*I0 of slew with RB halved (hybrid_bias).
.subckt hybrid_cmpn X D VOUT VSS VBN VBP ENA
XMI D VBN X VSS sg13_hv_nmos w=1u l=0.45u ng=1
XML D VBP VOUT VOUT sg13_hv_pmos w=8u l=0.4u ng=2
XMDIS D ENA VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends hybrid_cmpn
