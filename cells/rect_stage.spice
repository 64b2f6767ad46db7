* rect_stage - one differential-drive cross-coupled CMOS rectifier stage with its own coupling and output caps.
* Same topology and sizes as cells/rectifier.spice; the NMOS bulk is a separate pin (NB) so the
* stage can sit in an isolated p-well (NB = its own VSS) or on the substrate (NB = chip ground).
* Pins: RFP RFN  differential RF input
*       VOUT     stage output (PMOS sources and n-well)
*       VSS      stage ground (NMOS sources, bottom plate of the output cap)
*       NB       NMOS bulk (p-well)
* Caps: 30 x cap_cmim 29.8u x 29.8u = 40.1 pF typ each (two coupling caps, one stage output cap).
.subckt rect_stage RFP RFN VOUT VSS NB
XCCP RFP X cap_cmim w=29.8u l=29.8u m=30
XCCN RFN Y cap_cmim w=29.8u l=29.8u m=30
XCL VOUT VSS cap_cmim w=29.8u l=29.8u m=30
XMN1 X Y VSS NB sg13_hv_nmos w=6u l=0.45u ng=2
XMN2 Y X VSS NB sg13_hv_nmos w=6u l=0.45u ng=2
XMP1 X Y VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
XMP2 Y X VOUT VOUT sg13_hv_pmos w=12u l=0.4u ng=4
.ends rect_stage
