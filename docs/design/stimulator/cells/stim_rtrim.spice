* stim_rtrim — trimmed resistor of the stimulator's reference core (node TOP to VSS), 6-bit binary trim
* Pins: TOP  top of the resistor (reference node X)     T0..T5  trim bits (high: segment shorted)
*       VSS  ground/substrate (also the resistors' body terminal)
* Composition: every part is rhigh (-2300 ppm/K, +-25 % corner) and rppd (+170 ppm/K, +-10 %) in series,
* rhigh taking 55 % of the resistance: the resistor's TC (about -1190 ppm/K) cancels most of the reference
* Vgs's (REPORT.md, hand analysis).
* R = Rfix + (63 - T) * Ru, T = sum(Tk * 2^k): Rfix = 2.06 MOhm, Ru = 29.3 kOhm (res_typ, 27 C, by hand),
* Rmax/Rfix = 1.90: the corners need 1.66 (simulated, trim target at 27 C, 2.5 V), +-7 % left for mismatch.
* Steps: 1.4 % (T = 63) ... 0.75 % (T = 0) of the current.
* One unit Ru = rhigh 0.5u x 5.20u + rppd 0.5u x 24.46u; segment k holds 2^k units (drawn here as one
* resistor of each kind; the layout splits them into units).
* Switches: hv NMOS 4u/0.5u (Ron ~1-2 kOhm at Vgs >= 1.5 V, < 0.1 % of R), source on the lower node.
.subckt stim_rtrim TOP T0 T1 T2 T3 T4 T5 VSS
XRFH TOP F1 VSS rhigh w=0.5u l=364.01u
XRFP F1 N5 VSS rppd w=0.5u l=1713.67u
XR5H N5 M5 VSS rhigh w=0.5u l=166.26u
XR5P M5 N4 VSS rppd w=0.5u l=782.70u
XS5 N5 T5 N4 VSS sg13_hv_nmos w=4u l=0.5u
XR4H N4 M4 VSS rhigh w=0.5u l=83.13u
XR4P M4 N3 VSS rppd w=0.5u l=391.34u
XS4 N4 T4 N3 VSS sg13_hv_nmos w=4u l=0.5u
XR3H N3 M3 VSS rhigh w=0.5u l=41.57u
XR3P M3 N2 VSS rppd w=0.5u l=195.67u
XS3 N3 T3 N2 VSS sg13_hv_nmos w=4u l=0.5u
XR2H N2 M2 VSS rhigh w=0.5u l=20.78u
XR2P M2 N1 VSS rppd w=0.5u l=97.84u
XS2 N2 T2 N1 VSS sg13_hv_nmos w=4u l=0.5u
XR1H N1 M1 VSS rhigh w=0.5u l=10.39u
XR1P M1 N0 VSS rppd w=0.5u l=48.92u
XS1 N1 T1 N0 VSS sg13_hv_nmos w=4u l=0.5u
XR0H N0 M0 VSS rhigh w=0.5u l=5.20u
XR0P M0 VSS VSS rppd w=0.5u l=24.46u
XS0 N0 T0 VSS VSS sg13_hv_nmos w=4u l=0.5u
.ends stim_rtrim
