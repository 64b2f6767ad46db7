* rectifier — differential-drive cross-coupled CMOS rectifier (thesis ch. 3 topology)
* Pins: RFP RFN  differential RF input (amplitude = peak of V(RFP)-V(RFN))
*       VOUT     rectified output,  VSS ground/substrate
* Sizes from docs/hand_analysis.md: NMOS 6u/0.45u (2 fingers of 3u), PMOS 12u/0.4u (4 fingers of 3u);
* each 40 pF cap is 30 parallel 29.8u x 29.8u cap_cmim plates (40.1 pF typ).
.subckt rectifier RFP RFN VOUT VSS
* coupling caps, top plate (PLUS, Metal5 side) on the RF pin
XCCP RFP X cap_cmim w=29.8u l=29.8u m=30
XCCN RFN Y cap_cmim w=29.8u l=29.8u m=30
* storage/load cap
XCL VOUT VSS cap_cmim w=29.8u l=29.8u m=30
* cross-coupled bridge: gates driven by the opposite node
XMN1 X Y VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMN2 Y X VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMP1 X Y VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
XMP2 Y X VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
.ends rectifier
