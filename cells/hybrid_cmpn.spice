* hybrid_cmpn - common-gate comparator for an NMOS switch: D pulled to X while X < ~-40 mV (X vs VSS)
* Pins: X      the switch's drain node (coupled RF node)
*       D      output (to hybrid_drvn): ~X while X is below the trip, rises to VOUT above it
*       VOUT VSS supply, ground
*       VBN VBP  bias from hybrid_bias;  ENA: in passive mode MDIS holds D at VOUT
* MI matches MB1 of the bias (same W/L, same Vgs at X = 0: I0) against a 3*I0 load: trip at
* X = -n*Ut*ln3 ~ -40 mV, so the switch turns off before X crosses 0 (early turn-off).
* Small devices: D carries ~4 fF, so the 3*I0 load lifts it to the skewed inverter's ~0.5 V trip in ~1 ns.
.subckt hybrid_cmpn X D VOUT VSS VBN VBP ENA
XMI D VBN X VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML D VBP VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u ng=1
XMDIS D ENA VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends hybrid_cmpn
