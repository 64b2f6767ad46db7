* stim_bridge — H-bridge steering one DAC current through the electrode in both directions, plus shorting
* Pins: ELA ELB electrode pins     DAC  DAC output node (current sink)
*       PHC PHA phase enables (high active)   PHCB PHAB their inverses   SHORT electrode shorting (high)
*       VDD VSS
* Cathodic (PHC): ELA -> DAC, ELB -> VDD.  Anodic (PHA): ELB -> DAC, ELA -> VDD.  SHORT: ELA, ELB -> VSS.
.subckt stim_bridge ELA ELB DAC PHC PHA PHCB PHAB SHORT VDD VSS
XNA ELA PHC DAC VSS sg13_hv_nmos w=20u l=0.5u
XNB ELB PHA DAC VSS sg13_hv_nmos w=20u l=0.5u
XPA ELA PHAB VDD VDD sg13_hv_pmos w=20u l=0.4u
XPB ELB PHCB VDD VDD sg13_hv_pmos w=20u l=0.4u
XSA ELA SHORT VSS VSS sg13_hv_nmos w=4u l=0.5u
XSB ELB SHORT VSS VSS sg13_hv_nmos w=4u l=0.5u
.ends stim_bridge
