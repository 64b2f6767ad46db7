* hybrid_cmpp - common-gate comparator for a PMOS switch (candidate of issue 12's layout fix, not signed off)
* Pins: X      the switch's drain node (coupled RF node)
*       E      output (to hybrid_drvp): ~X while X is above the trip, falls to VSS below it
*       VOUT VSS supply, ground;  VBP VBN bias from hybrid_bias;  ENAB: in passive mode MDIS holds E at VSS
* Why changed: as hybrid_cmpn: MIP matches MB3 (both 1u/0.4u), 8*I0 sink (MLN 8u = 8 x MB1 1u): trip at
* X = VOUT + ~75 mV and 7*I0 of slew on E against the layout's ~6 fF.
.subckt hybrid_cmpp X E VOUT VSS VBP VBN ENAB
XMIP E VBP X VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XMLN E VBN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMDIS E ENAB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends hybrid_cmpp
