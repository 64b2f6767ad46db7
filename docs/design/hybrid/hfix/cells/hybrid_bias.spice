* hybrid_bias - bias of the hybrid rectifier's comparators and the glitch-free hand-over to active drive
* Pins: VOUT VSS   supply (rectified output), ground
*       ENA ENAB   mode request from hybrid_mode (active = ENA high): in passive mode every branch is cut
*       VBN        NMOS bias: Vgs of MB1 (0.5u/0.45u) at I0 (gate of the NMOS common-gate inputs and loads)
*       VBP        PMOS bias: Vsg of MB3 (0.5u/0.4u) at I0 (gate of the PMOS common-gate inputs and loads)
*       EN2 EN2B   active-drive enable: rises only after the bias has settled, falls with ENA
* No feedback loop, so no start-up problem: I0 = (VOUT - Vsg(MB3))/RB. RB is 1.5x the design study's (issue 12
* aux-current row: the bias and the comparators' 3*I0 loads scale with VOUT; at 3.0 V input they drew 3 uA of
* the 14.5 uA auxiliary current, tt 27 C): I0 ~ 0.2 uA at VOUT = 1.3 V, ~0.6 uA at 2.5 V.
* Hand-over: MPD (a copy of the I0 mirror) charges CD; EN2 rises when RDY crosses the inverter trip,
* i.e. after ~2x the settling time of VBP/VBN (same current, CD ~ 2x their decoupling).  Until then the
* drivers stay off and the pass switches keep the passive cross-coupled drive (no glitch).  ENAB resets
* RDY at once when the mode falls back.  Static current 2*I0 when enabled (MPD stops once RDY = VOUT).
.subckt hybrid_bias VOUT VSS ENA ENAB VBN VBP EN2 EN2B
* candidate (issue 12 layout fix): RB halved (I0 doubled, ~0.5 uA at Vout 1.45 V) and the bias devices doubled
* (MB1 / MB3 match the comparators' doubled inputs); the ready delay's MPD doubled with them (same delay)
XMB3 VBP VBP VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XRB VBP RBL VSS rhigh w=0.5e-6 l=465e-6 m=1 b=0
XMEN RBL ENA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB4 VBN VBP VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XMB1 VBN VBN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* disable: VBP to VOUT (PMOS inputs and loads off), VBN to VSS
XDP1 VBP ENA VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
XDN1 VBN ENAB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* decoupling (the common-gate inputs' sources swing with X/Y)
XCBN VBN VSS cap_cmim w=5u l=5u m=1
XCBP VOUT VBP cap_cmim w=5u l=5u m=1
* ready delay
XMPD RDY VBP VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XCD RDY VSS cap_cmim w=8u l=8u m=1
XMND RDY ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XR1N RB1 RDY VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XR1P RB1 RDY VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
XR2N EN2 RB1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XR2P EN2 RB1 VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u ng=1
XR3N EN2B EN2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XR3P EN2B EN2 VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u ng=1
.ends hybrid_bias
