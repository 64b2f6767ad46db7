* hybrid - hybrid rectifier (issue 12): the block's cell. Pins RFP RFN VOUT VSS, as the plain rectifier.
* Everything is in hybrid_core; its auxiliary supply VA is VOUT (the harvested rail is the only supply).
* The benches instantiate hybrid_core with a 0 V ammeter between VOUT and VA (bench element) to report the
* auxiliary current; tests/test_hybrid.py checks that this file is exactly that tie.
.include hybrid_core.spice
.subckt hybrid RFP RFN VOUT VSS
XC RFP RFN VOUT VSS VOUT hybrid_core
.ends hybrid
