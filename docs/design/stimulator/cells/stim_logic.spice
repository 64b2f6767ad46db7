* stim_logic — control logic of the stimulator: blocks the illegal input combinations, makes the bit enables
* Pins: PHC PHA SHORT PD B0..B3   inputs (VDD/VSS levels)
*       PCE  cathodic phase enable (effective)     PAE  anodic phase enable (effective)
*       PBB  gate of the ELB -> VDD return PMOS (low = on)
*       NBE  enable of the ELB -> DAC cascode path (anodic phase, and idle: precharges the DAC node)
*       EN0..EN3  DAC bit enables      PDB  inverse of PD      VDD VSS
* Rules (every one of the 16 PHC/PHA/SHORT/PD combinations is legal at the outputs):
*   PCE = PHC AND NOT PHA AND NOT SHORT AND NOT PD      PAE = PHA AND NOT PHC AND NOT SHORT AND NOT PD
*   (both phases requested: neither; SHORT or PD: no phase; SHORT always passes, it only ties ELA/ELB to VSS)
*   ENk = Bk AND (PCE OR PAE): the DAC conducts only inside an effective phase.
*   ELB -> VDD (PBB low) whenever NOT PD AND NOT SHORT AND NOT PAE: in the cathodic phase, and also in the gap
*   and before/after the pulse, so ELB never floats near VDD where the switches' gate edges would kick the
*   (floating) electrode pair above VDD + 0.3 V. PBB is two gate delays behind PAE: at the anodic start XNB
*   takes ELB before the PMOS lets go (make before break; the DAC draws from VDD for ~1 ns, not through the
*   electrode).
*   NBE = NOT PD AND NOT SHORT AND NOT PCE: the ELB-side cascode path (XNB2/XNB) is on in the anodic phase AND
*   whenever no phase is active, so between phases the DAC node sits at V(A) - Vth (ELB at VDD, bits off, no
*   current) and both phases start from the same DAC-node voltage. (Left floating, it started the cathodic
*   phase from 0 V and the anodic one from 0.47 V: the larger step kicked the mirror bias harder at the
*   cathodic start, 0.8 % imbalance at code 1.)
* Static CMOS from stim_inv / stim_nor2 / stim_nor3 (own transistors, no kit standard cell): no static current.
.subckt stim_logic PHC PHA SHORT PD B0 B1 B2 B3 PCE PAE PBB NBE EN0 EN1 EN2 EN3 PDB VDD VSS
XIPD PD PDB VDD VSS stim_inv
XBLK SHORT PD BLKB VDD VSS stim_nor2
XIBLK BLKB BLK VDD VSS stim_inv
XIPC PHC PHCB VDD VSS stim_inv
XIPA PHA PHAB VDD VSS stim_inv
XPCE PHCB PHA BLK PCE VDD VSS stim_nor3
XPAE PHAB PHC BLK PAE VDD VSS stim_nor3
XPBN PD SHORT PAE PBON VDD VSS stim_nor3
XIPB PBON PBB VDD VSS stim_inv
XNBE PD SHORT PCE NBE VDD VSS stim_nor3
XACT PCE PAE ACTB VDD VSS stim_nor2
XI0 B0 B0B VDD VSS stim_inv
XI1 B1 B1B VDD VSS stim_inv
XI2 B2 B2B VDD VSS stim_inv
XI3 B3 B3B VDD VSS stim_inv
XE0 B0B ACTB EN0 VDD VSS stim_nor2
XE1 B1B ACTB EN1 VDD VSS stim_nor2
XE2 B2B ACTB EN2 VDD VSS stim_nor2
XE3 B3B ACTB EN3 VDD VSS stim_nor2
.ends stim_logic
