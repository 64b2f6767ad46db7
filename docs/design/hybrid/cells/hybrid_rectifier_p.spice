* hybrid_rectifier_p - hybrid rectifier, variant (a) of the brief: comparators drive the PMOS switches only
* Pins: RFP RFN  differential RF input (amplitude = peak of V(RFP)-V(RFN));  VOUT output;  VSS ground.
* No other supply: bias, comparators, drivers, mode control and pump are powered from VOUT.
* The NMOS pair stays hard-wired cross-coupled (gate = opposite node) in both modes.  The PMOS gates are
* tied to the opposite node through pass switches in passive mode and driven by their own common-gate
* comparator + driver in active mode (same sub-cells and mode control as hybrid_rectifier_np).
.subckt hybrid_rectifier_p RFP RFN VOUT VSS
XCCP RFP X cap_cmim w=29.8u l=29.8u m=30
XCCN RFN Y cap_cmim w=29.8u l=29.8u m=30
XCL VOUT VSS cap_cmim w=29.8u l=29.8u m=30
* main switches (sizes of the plain cell); NMOS cross-coupled
XMN1 X Y VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMN2 Y X VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMP1 X GP1 VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
XMP2 Y GP2 VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
* passive-mode pass switches (NMOS gate PEN, PMOS gate EN2 = 0 in passive mode): PMOS gate <- opposite node
XTP1 GP1 PEN Y VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP1 GP1 EN2 Y VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XTP2 GP2 PEN X VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP2 GP2 EN2 X VOUT sg13_hv_pmos w=2u l=0.4u ng=1
* active-mode drive of the PMOS switches
XCP1 X EP1 VOUT VSS VBP VBN ENAB hybrid_cmpp
XCP2 Y EP2 VOUT VSS VBP VBN ENAB hybrid_cmpp
XDP1 EP1 GP1 VOUT VSS EN2 EN2B hybrid_drvp
XDP2 EP2 GP2 VOUT VSS EN2 EN2B hybrid_drvp
XBI VOUT VSS ENA ENAB VBN VBP EN2 EN2B hybrid_bias
XMO VOUT VSS ENA ENAB hybrid_mode
XPU X Y VOUT VSS ENA EN2 PEN hybrid_pump
.ends hybrid_rectifier_p
