* hybrid_mode - passive/active mode control of the hybrid rectifier, powered from VOUT
* Pins: VOUT VSS  rectified output (sense and supply), ground
*       ENA       0 = passive (cross-coupled gates via pass switches), VOUT = active (comparator drive)
*       ENAB      complement of ENA
* VOUT detector: M1 (long NMOS, gate at S = r*VOUT) against the rhigh load RL.  Near Vgs = 1.0 V the
* current of M1 rises with temperature as fast as 1/R of rhigh does, so the trip S ~ 1.0 V is nearly
* temperature-flat; r = 0.78 puts the trip at VOUT ~ 1.25 V (1.17-1.40 V over MOS corners and -40..125 C).  Hysteresis: in active mode MH shorts R1A,
* r becomes 0.88 and the mode falls back to passive at VOUT ~ 0.885 x the trip.  The divider ratio does not depend
* on the rhigh corner or temperature.
* Quiescent current: divider VOUT/6 MOhm; M1 is off below VOUT ~ 1 V.
.subckt hybrid_mode VOUT VSS ENA ENAB
XR1A VOUT T VSS rhigh w=0.5e-6 l=232e-6 m=1 b=0
XR1B T S VSS rhigh w=0.5e-6 l=209e-6 m=1 b=0
XR2 S VSS VSS rhigh w=0.5e-6 l=1563e-6 m=1 b=0
XMH T ENAB VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u ng=1
* speed-up cap: with the ~115 fF at S (rhigh end cap, M1 gate) it divides fast VOUT ramps by ~0.78 too
XCS VOUT S cap_cmim w=16.5u l=16.5u m=1
XRL VOUT D VSS rhigh w=0.5e-6 l=507e-6 m=1 b=0
XM1 D S VSS VSS sg13_hv_nmos w=0.6u l=10u ng=1
XIAN ENA D VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIAP ENA D VOUT VOUT sg13_hv_pmos w=0.5u l=0.4u ng=1
XIBN ENAB ENA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIBP ENAB ENA VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
.ends hybrid_mode
