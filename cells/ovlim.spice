* ovlim - shunt over-voltage limiter on the cascade output (issue 13)
* Pins: VOUT rail to clamp, VSS ground/substrate. Devices: sg13_hv_nmos/pmos, rhigh, rppd, cap_cmim only.
*
* Sense   XR1/XR2 rhigh divider, G = 0.4176 x VOUT, 8.1 Mohm total (0.28 uA at 2.3 V). Both legs rhigh: the
*         ratio does not move with the RES corner or temperature. XCT/XCB cap_cmim divider of the same ratio
*         (parasitics of the resistors and M1's gate included, checked by AC: 0.4185 at 1-100 MHz typ caps)
*         so that G follows fast start-up edges without a slow tail.
* Stage 1 XM1 long NMOS (1u/9u) against the rppd pull-up XRP (2300u x 0.5u, 1.2 Mohm, TC +170 ppm/K).
*         The trip is where M1 sinks ~(VOUT - inverter threshold)/Rpu ~ 1 uA, i.e. near M1's zero-TC point
*         (Vgs ~ 1.1 V): the trip moves < 25 mV from -40 to 125 C; it moves with the MOS corner (Vth / 0.42).
* Stage 2 XM2/XM3 weak balanced inverter (0.5u/8u each): threshold ~ VOUT/2, < 1 uA crowbar at the trip.
* Shunt   XMS NMOS 60u/0.5u (12 fingers), gate E driven rail to rail by the inverter: > 10 mA 30 mV above
*         the trip. XCF (1.35 pF, VOUT -> E) couples fast VOUT edges and the 27 MHz ripple onto the shunt gate:
*         it halves the ripple when clamping and removes the start-up overshoot (3.34 V -> 3.07 V at ss/-40 C).
.subckt ovlim VOUT VSS
XR1 VOUT G VSS rhigh w=0.5u l=1713u
XR2 G VSS VSS rhigh w=0.5u l=1228u
XCT VOUT G cap_cmim w=29.4u l=29.4u
XCB G VSS cap_cmim w=33u l=33u
XM1 D G VSS VSS sg13_hv_nmos w=1u l=9u
XRP VOUT D VSS rppd w=0.5u l=2300u
XM2 E D VOUT VOUT sg13_hv_pmos w=0.5u l=8u
XM3 E D VSS VSS sg13_hv_nmos w=0.5u l=8u
XMS VOUT E VSS VSS sg13_hv_nmos w=60u l=0.5u ng=12
XCF VOUT E cap_cmim w=30u l=30u
.ends ovlim
