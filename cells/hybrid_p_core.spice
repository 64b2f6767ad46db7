* hybrid_p_core - hybrid rectifier, the brief's variant (not signed off): comparators drive the PMOS switches only
* Pins: RFP RFN  differential RF input (amplitude = peak of V(RFP)-V(RFN));  VOUT output;  VSS ground;
*       VA       supply of every auxiliary circuit (bias, comparators, drivers, mode control, pump). The block's
*                cell (hybrid.spice) ties VA to VOUT: there is no other supply. VA is a pin of this core only so
*                that the bench can put its ammeter between VOUT and VA and report the auxiliary current.
* The NMOS pair is hard-wired cross-coupled. Passive mode: the pass switches XT*/XS* tie each PMOS gate to the
* opposite coupled node (the plain cross-coupled cell).  Drivers are high impedance, bias is off.  Active mode: PEN = 0, EN2 = VA, each PMOS switch is
* driven by its own common-gate comparator and driver; hybrid_bias holds the drivers off (EN2) until the
* comparator bias has settled, so the hand-over has no glitch.
* Switch sizes and caps as in cells/rectifier.spice: 2 x 40 pF coupling, 40 pF load (30 x 29.8 um x 29.8 um each).
.include hybrid_bias.spice
.include hybrid_cmpp.spice
.include hybrid_drvp.spice
.include hybrid_mode.spice
.include hybrid_pump.spice
.subckt hybrid_p_core RFP RFN VOUT VSS VA
XCCP RFP X cap_cmim w=29.8u l=29.8u m=30
XCCN RFN Y cap_cmim w=29.8u l=29.8u m=30
XCL VOUT VSS cap_cmim w=29.8u l=29.8u m=30
* main switches (sizes of the plain cell); the NMOS pair stays cross-coupled in both modes
XMN1 X Y VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMN2 Y X VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMP1 X GP1 VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
XMP2 Y GP2 VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
* passive-mode pass switches (NMOS gate PEN, PMOS gate EN2 = 0 in passive mode): gate <- opposite node
XTP1 GP1 PEN Y VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP1 GP1 EN2 Y VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XTP2 GP2 PEN X VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP2 GP2 EN2 X VOUT sg13_hv_pmos w=2u l=0.4u ng=1
* active-mode drive: comparator + driver per switch
XCP1 X EP1 VA VSS VBP VBN ENAB hybrid_cmpp
XCP2 Y EP2 VA VSS VBP VBN ENAB hybrid_cmpp
XDP1 EP1 GP1 VA VSS EN2 EN2B hybrid_drvp
XDP2 EP2 GP2 VA VSS EN2 EN2B hybrid_drvp
XBI VA VSS ENA ENAB VBN VBP EN2 EN2B hybrid_bias
XMO VA VSS ENA ENAB hybrid_mode
XPU X Y VA VSS ENA EN2 PEN hybrid_pump
.ends hybrid_p_core
