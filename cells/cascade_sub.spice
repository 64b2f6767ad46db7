* cascade_sub - as cascade, but stage-2 NMOS bulk on the substrate (VSS): no isolated p-well
* (comparison variant; body effect Vsb = V(MID) on the stage-2 NMOS). Needs rect_stage.spice, ovlim.spice and the
* PDK libraries cornerMOShv, cornerCAP, cornerRES.
.include rect_stage.spice
.include ovlim.spice
.subckt cascade_sub RFP RFN VOUT VSS
XS1 RFP RFN MID VSS VSS rect_stage
XS2 RFP RFN VOUT MID VSS rect_stage
XLIM VOUT VSS ovlim
.ends cascade_sub
