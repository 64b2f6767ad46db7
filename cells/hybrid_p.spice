* hybrid_p - hybrid rectifier, the brief's variant (comparators drive the PMOS gates only): simulated beside the
* signed-off cell (hybrid.spice) over the same corners, not signed off. Pins and the VA tie as in hybrid.spice.
.include hybrid_p_core.spice
.subckt hybrid_p RFP RFN VOUT VSS
XC RFP RFN VOUT VSS VOUT hybrid_p_core
.ends hybrid_p
