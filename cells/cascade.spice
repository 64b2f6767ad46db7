* cascade - two-stage differential-drive cross-coupled CMOS rectifier with a shunt over-voltage limiter
* Stages in parallel at the RF input (both driven from RFP/RFN through their own 40 pF coupling caps) and in
* series on the DC path: stage 1 VSS -> MID, stage 2 MID -> VOUT (stage 2's ground = stage 1's output).
* Stage-2 NMOS in an isolated p-well: bulk = MID (its own source), isolation n-well/nBuLay ring = VOUT,
* modelled with the PDK's isolbox diode (isosub = MID, NWell = VOUT, bn = VSS substrate).
* Pins: RFP RFN differential RF input, VOUT rail, VSS ground/substrate.
* Sub-cells rect_stage.spice and ovlim.spice are included below; the bench loads the PDK libraries cornerMOShv,
* cornerCAP, cornerRES (limiter resistors) and cornerDIO (isolbox: `.lib cornerDIO.lib dio_tt`).
.include rect_stage.spice
.include ovlim.spice
.subckt cascade RFP RFN VOUT VSS
XS1 RFP RFN MID VSS VSS rect_stage
XS2 RFP RFN VOUT MID MID rect_stage
XISO MID VOUT VSS isolbox w=18.05u l=37.62u
XLIM VOUT VSS ovlim
.ends cascade
