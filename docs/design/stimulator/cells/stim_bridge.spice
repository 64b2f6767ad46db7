* stim_bridge — H-bridge steering one DAC current through the electrode in both directions, plus shorting
* Pins: ELA ELB electrode pins      DAC  DAC output node (current sink)
*       PCE  cathodic enable    PAE  anodic enable    PBB  ELB-return PMOS gate (stim_logic)    SH  shorting
*       NBE  enable of the ELB -> DAC path (anodic phase and idle, stim_logic)
*       VB  bias = the DAC's reference node A (stim_dac, ~1.45 V while PD is low, 0 V in power-down): gate of
*           the anodic return follower XFA and of the two DAC-side cascodes XNA / XNB      VDD VSS
* Cathodic (PCE): ELA -> XNA -> DAC, ELB -> VDD (PMOS XPB, on whenever PD, SHORT and PAE are low).
* Anodic (PAE):   ELB -> XNB2/XNB -> DAC (path enabled by NBE, also on between phases: DAC-node precharge);
*   ELA is held at VRET ~0.5 V by the NMOS source follower XFA (gate VB, source = ELA), NOT at VDD: the charge
*   the cathodic phase left on the electrode capacitor (up to I*T/C = 1.5 V at 75 uA, 200 us) then lifts ELB
*   only to VRET + I*T/C - I*R, below VDD + 0.3 V, and at the end of the phase ELB = VRET - I*R stays above the
*   DAC's compliance. The follower is switched on its supply side (PMOS XSWF, gate PAEB, then the diode XFC):
*   its source sits on ELA all the time, so nothing is charge-shared into ELA at the phase start. (A switch
*   between the follower's source and ELA dumped the idle source node, ~1.1 V, into ELA: +0.29 V above VDD on
*   ELB at 2.0 V, code 15, 200 us; a switched gate lagged by ~1 us and let ELA fall to -0.6 V.)
*   PAEB comes through three inverters, the last with a weak pull-down, so the follower's supply opens a few ns
*   AFTER the bit enables (two gates in stim_logic) have turned the DAC on: a follower without load current drives its source towards VB - Vth ~1 V, and
*   leading the DAC by a gate delay it lifted ELA by 0.29 V (ELB 0.29 V above VDD).
*   Outside the anodic phase the follower's drain floats: with ELA above VB - Vth it is off, and below it only
*   discharges its own drain node (tens of fC) into ELA.
* VRET = V(A) - Vgs(XFA). V(A) = Vgs(DAC mirror) + 1 uA x R(stim_dac XR): the two Vgs (both NMOS, moderate
* inversion) cancel over temperature and corners, the I x R term (rppd, trimmed current) is flat: VRET
* measured 0.48-0.52 V (ff/bcs 125 C ... ss/wcs -40 C) against 0.40-0.65 V from a separate diode stack.
* XNA / XNB: cascodes with their gate at VB (not VDD) and the same size as the follower: the DAC node sits at
* V(A) - Vgs ~ VRET in BOTH phases (with the gate at VDD it sat at ~VDD - 1 V in the cathodic phase and ~0.5 V
* in the anodic one; the different swing of the DAC node kicked the mirror bias differently at the two phase
* starts: 0.9 % imbalance at code 1, 3.3 V, 125 C). Their gates stay at VB; the series switches XNA2 / XNB2
* (gates PCE / NBE at VDD level) do the switching, so no gate charge is drawn from A at the phase edges.
* Impact ionisation: an hv NMOS carrying 75 uA at Vds = 2.8 V loses ~0.3 uA drain -> substrate (PSP model,
* 27-125 C, hardly L-dependent). Voltage is therefore split over two devices on every current path from a
* node that can sit near VDD: the follower's drain hangs from a diode-connected NMOS (XFC, M ~ VDD - 1 V), and
* each DAC-side cascode (XNA/XNB, gate VB) has a series switch (XNA2/XNB2, gate at the VDD-level enable) on the
* electrode side. (With the follower alone from VDD the supply overhead reached 2.01 uA at 3.3 V, 125 C.)
* SH: ELA, ELB -> VSS.
.subckt stim_bridge ELA ELB DAC PCE PAE PBB NBE SH VB VDD VSS
XNA2 ELA PCE NA VSS sg13_hv_nmos w=40u l=0.5u
XNA NA VB DAC VSS sg13_hv_nmos w=40u l=0.5u
XNB2 ELB NBE NB VSS sg13_hv_nmos w=40u l=0.5u
XNB NB VB DAC VSS sg13_hv_nmos w=40u l=0.5u
XPB ELB PBB VDD VDD sg13_hv_pmos w=20u l=0.4u
XIP1 PAE PD1 VDD VSS stim_inv
XIP2 PD1 PD2 VDD VSS stim_inv
* last stage: strong PMOS (follower supply closes fast at the phase end), weak NMOS (opens ~5 ns late)
XIP3P PAEB PD2 VDD VDD sg13_hv_pmos w=2u l=0.4u
XIP3N PAEB PD2 VSS VSS sg13_hv_nmos w=0.5u l=4u
XSWF P1 PAEB VDD VDD sg13_hv_pmos w=20u l=0.4u
XFC P1 P1 M VSS sg13_hv_nmos w=40u l=0.5u
XFA M VB ELA VSS sg13_hv_nmos w=40u l=0.5u
XSA ELA SH VSS VSS sg13_hv_nmos w=4u l=0.5u
XSB ELB SH VSS VSS sg13_hv_nmos w=4u l=0.5u
.ends stim_bridge
