* hybrid_cmpp - common-gate comparator for a PMOS switch: E pulled to X while X > VOUT + ~40 mV
* Pins: X      the switch's drain node (coupled RF node)
*       E      output (to hybrid_drvp): ~X while X is above the trip, falls to VSS below it
*       VOUT VSS supply, ground
*       VBP VBN  bias from hybrid_bias;  ENAB: in passive mode MDIS holds E at VSS
* MIP matches MB3 of the bias (same Vsg at X = VOUT: I0) against a 3*I0 NMOS sink: trip at
* X = VOUT + ~40 mV, so the switch turns off before X falls to VOUT (early turn-off).
.subckt hybrid_cmpp X E VOUT VSS VBP VBN ENAB
XMIP E VBP X VOUT sg13_hv_pmos w=0.5u l=0.4u ng=1
XMLN E VBN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMDIS E ENAB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends hybrid_cmpp
