* hybrid_mode - passive/active mode control of the hybrid rectifier, powered from VOUT
* Pins: VOUT VSS  rectified output (sense and supply), ground
*       ENA       0 = passive (cross-coupled gates via pass switches), VOUT = active (comparator drive)
*       ENAB      complement of ENA
* VOUT detector: M1 (long NMOS, gate at S = r*VOUT) against the rhigh load RL; r = R2/(R1A+R1B+R2) = 0.788.
* S sees the average of VOUT: the divider's ~1 MOhm against the ~0.15 pF at S filters the 13.56 MHz ripple (the
* design study's speed-up cap XCS passed the ripple peaks to S: at ff/wcs -40 C, A = 1.5 V, the mode went active,
* Vout fell to 1.04 V, above the old fall-back, and stayed there: PCE 54.5 % against the plain cell's 61.9 %).
* Trip (DC sweep of this cell alone, res_typ): VOUT 1.18-1.40 V rising over the 5 MOS corners x -40/27/125 C,
* between the passive VOUT at 1.5 V input (1.06-1.15 V, the plain cell) and at 2.0 V input (1.44-1.52 V), so
* that the active drive runs only where it wins.  Hysteresis: in active mode MH shorts R1A, r becomes 0.847
* and the mode falls back to passive at VOUT 1.08-1.28 V: above the Vout of active drive at A = 1.5 V (1.04 V,
* ff -40 C), below the Vout of active drive at 2.0 V less half its ripple (1.39 V, ss 125 C).  The divider ratio does not depend on the rhigh
* corner or temperature.
* Quiescent current (issue 12 aux-current row): divider VOUT/6.3 MOhm; in active mode the RL branch
* VOUT/RL. RL is 3x the design study's and M1 3x longer (same current density at the trip, so the same trip):
* the RL branch is a third of the study's (1.9 -> 0.7 uA at VOUT 2.5 V).
.subckt hybrid_mode VOUT VSS ENA ENAB
XR1A VOUT T VSS rhigh w=0.5e-6 l=145e-6 m=1 b=0
XR1B T S VSS rhigh w=0.5e-6 l=296e-6 m=1 b=0
XR2 S VSS VSS rhigh w=0.5e-6 l=1640e-6 m=1 b=0
XMH T ENAB VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
XRL VOUT D VSS rhigh w=0.5e-6 l=1521e-6 m=1 b=0
XM1 D S VSS VSS sg13_hv_nmos w=0.6u l=30u ng=1
XIAN ENA D VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIAP ENA D VOUT VOUT sg13_hv_pmos w=0.5u l=0.4u ng=1
XIBN ENAB ENA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIBP ENAB ENA VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
.ends hybrid_mode
