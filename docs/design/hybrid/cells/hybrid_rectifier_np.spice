* hybrid_rectifier_np - hybrid rectifier, variant (b): comparators drive the NMOS AND the PMOS switches
* Pins: RFP RFN  differential RF input (amplitude = peak of V(RFP)-V(RFN));  VOUT output;  VSS ground.
* No other supply: bias, comparators, drivers, mode control and pump are powered from VOUT.
* Passive mode (VOUT below ~1.3 V, falling back below ~1.15 V): pass switches XT* (gate PEN, boosted
* above VOUT by hybrid_pump) tie each switch gate to the opposite coupled node, as in the plain
* cross-coupled cell; drivers are high impedance, bias is off.  Active mode: PEN = 0, each switch is
* driven by its own common-gate comparator + driver (hybrid_cmpn/hybrid_cmpp + hybrid_drvn/hybrid_drvp); hybrid_bias holds the drivers
* off (EN2) until the comparator bias has settled, so the hand-over has no glitch.
* Caps as in cells/rectifier.spice: 2 x 40 pF coupling, 40 pF load (30 x 29.8 um x 29.8 um each).
.subckt hybrid_rectifier_np RFP RFN VOUT VSS
XCCP RFP X cap_cmim w=29.8u l=29.8u m=30
XCCN RFN Y cap_cmim w=29.8u l=29.8u m=30
XCL VOUT VSS cap_cmim w=29.8u l=29.8u m=30
* main switches (sizes of the plain cell)
XMN1 X GN1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMN2 Y GN2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMP1 X GP1 VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
XMP2 Y GP2 VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
* passive-mode pass switches (NMOS gate PEN, PMOS gate EN2 = 0 in passive mode): gate <- opposite node
XTN1 GN1 PEN Y VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSN1 GN1 EN2 Y VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XTN2 GN2 PEN X VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSN2 GN2 EN2 X VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XTP1 GP1 PEN Y VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP1 GP1 EN2 Y VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XTP2 GP2 PEN X VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSP2 GP2 EN2 X VOUT sg13_hv_pmos w=2u l=0.4u ng=1
* active-mode drive
XCN1 X DN1 VOUT VSS VBN VBP ENA hybrid_cmpn
XCN2 Y DN2 VOUT VSS VBN VBP ENA hybrid_cmpn
XCP1 X EP1 VOUT VSS VBP VBN ENAB hybrid_cmpp
XCP2 Y EP2 VOUT VSS VBP VBN ENAB hybrid_cmpp
XDN1 DN1 GN1 VOUT VSS EN2 EN2B hybrid_drvn
XDN2 DN2 GN2 VOUT VSS EN2 EN2B hybrid_drvn
XDP1 EP1 GP1 VOUT VSS EN2 EN2B hybrid_drvp
XDP2 EP2 GP2 VOUT VSS EN2 EN2B hybrid_drvp
XBI VOUT VSS ENA ENAB VBN VBP EN2 EN2B hybrid_bias
XMO VOUT VSS ENA ENAB hybrid_mode
XPU X Y VOUT VSS ENA EN2 PEN hybrid_pump
.ends hybrid_rectifier_np
