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
* Layout  the three long resistors are drawn folded as equal series segments (layout/cascade.py): R1 43 x 39.73u,
*         R2 32 x 38.27u (rhigh), RP 57 x 40.085u (rppd), each w=0.5u, so the netlist lists the segments. The
*         segment length keeps the single device's resistance with the heads (rz) of the N-1 extra joints:
*         ngspice, PDK models, res_typ/bcs/wcs x -40/27/125 C: R1/R2/RP within 0.15 %, R2/(R1+R2) 0.41755 -> 0.41756.
* Shunt   XMS NMOS 60u/0.5u (12 fingers), gate E driven rail to rail by the inverter: > 10 mA 30 mV above
*         the trip. XCF (1.35 pF, VOUT -> E) couples fast VOUT edges and the 27 MHz ripple onto the shunt gate:
*         it halves the ripple when clamping and removes the start-up overshoot (3.34 V -> 3.07 V at ss/-40 C).
.subckt ovlim VOUT VSS
* XR1: was VOUT G VSS rhigh w=0.5u l=1713u; drawn as 43 series segments (layout/cascade.py)
XR1_1 VOUT r1_1 VSS rhigh w=0.5u l=39.73u
XR1_2 r1_1 r1_2 VSS rhigh w=0.5u l=39.73u
XR1_3 r1_2 r1_3 VSS rhigh w=0.5u l=39.73u
XR1_4 r1_3 r1_4 VSS rhigh w=0.5u l=39.73u
XR1_5 r1_4 r1_5 VSS rhigh w=0.5u l=39.73u
XR1_6 r1_5 r1_6 VSS rhigh w=0.5u l=39.73u
XR1_7 r1_6 r1_7 VSS rhigh w=0.5u l=39.73u
XR1_8 r1_7 r1_8 VSS rhigh w=0.5u l=39.73u
XR1_9 r1_8 r1_9 VSS rhigh w=0.5u l=39.73u
XR1_10 r1_9 r1_10 VSS rhigh w=0.5u l=39.73u
XR1_11 r1_10 r1_11 VSS rhigh w=0.5u l=39.73u
XR1_12 r1_11 r1_12 VSS rhigh w=0.5u l=39.73u
XR1_13 r1_12 r1_13 VSS rhigh w=0.5u l=39.73u
XR1_14 r1_13 r1_14 VSS rhigh w=0.5u l=39.73u
XR1_15 r1_14 r1_15 VSS rhigh w=0.5u l=39.73u
XR1_16 r1_15 r1_16 VSS rhigh w=0.5u l=39.73u
XR1_17 r1_16 r1_17 VSS rhigh w=0.5u l=39.73u
XR1_18 r1_17 r1_18 VSS rhigh w=0.5u l=39.73u
XR1_19 r1_18 r1_19 VSS rhigh w=0.5u l=39.73u
XR1_20 r1_19 r1_20 VSS rhigh w=0.5u l=39.73u
XR1_21 r1_20 r1_21 VSS rhigh w=0.5u l=39.73u
XR1_22 r1_21 r1_22 VSS rhigh w=0.5u l=39.73u
XR1_23 r1_22 r1_23 VSS rhigh w=0.5u l=39.73u
XR1_24 r1_23 r1_24 VSS rhigh w=0.5u l=39.73u
XR1_25 r1_24 r1_25 VSS rhigh w=0.5u l=39.73u
XR1_26 r1_25 r1_26 VSS rhigh w=0.5u l=39.73u
XR1_27 r1_26 r1_27 VSS rhigh w=0.5u l=39.73u
XR1_28 r1_27 r1_28 VSS rhigh w=0.5u l=39.73u
XR1_29 r1_28 r1_29 VSS rhigh w=0.5u l=39.73u
XR1_30 r1_29 r1_30 VSS rhigh w=0.5u l=39.73u
XR1_31 r1_30 r1_31 VSS rhigh w=0.5u l=39.73u
XR1_32 r1_31 r1_32 VSS rhigh w=0.5u l=39.73u
XR1_33 r1_32 r1_33 VSS rhigh w=0.5u l=39.73u
XR1_34 r1_33 r1_34 VSS rhigh w=0.5u l=39.73u
XR1_35 r1_34 r1_35 VSS rhigh w=0.5u l=39.73u
XR1_36 r1_35 r1_36 VSS rhigh w=0.5u l=39.73u
XR1_37 r1_36 r1_37 VSS rhigh w=0.5u l=39.73u
XR1_38 r1_37 r1_38 VSS rhigh w=0.5u l=39.73u
XR1_39 r1_38 r1_39 VSS rhigh w=0.5u l=39.73u
XR1_40 r1_39 r1_40 VSS rhigh w=0.5u l=39.73u
XR1_41 r1_40 r1_41 VSS rhigh w=0.5u l=39.73u
XR1_42 r1_41 r1_42 VSS rhigh w=0.5u l=39.73u
XR1_43 r1_42 G VSS rhigh w=0.5u l=39.73u
* XR2: was G VSS VSS rhigh w=0.5u l=1228u; drawn as 32 series segments (layout/cascade.py)
XR2_1 G r2_1 VSS rhigh w=0.5u l=38.27u
XR2_2 r2_1 r2_2 VSS rhigh w=0.5u l=38.27u
XR2_3 r2_2 r2_3 VSS rhigh w=0.5u l=38.27u
XR2_4 r2_3 r2_4 VSS rhigh w=0.5u l=38.27u
XR2_5 r2_4 r2_5 VSS rhigh w=0.5u l=38.27u
XR2_6 r2_5 r2_6 VSS rhigh w=0.5u l=38.27u
XR2_7 r2_6 r2_7 VSS rhigh w=0.5u l=38.27u
XR2_8 r2_7 r2_8 VSS rhigh w=0.5u l=38.27u
XR2_9 r2_8 r2_9 VSS rhigh w=0.5u l=38.27u
XR2_10 r2_9 r2_10 VSS rhigh w=0.5u l=38.27u
XR2_11 r2_10 r2_11 VSS rhigh w=0.5u l=38.27u
XR2_12 r2_11 r2_12 VSS rhigh w=0.5u l=38.27u
XR2_13 r2_12 r2_13 VSS rhigh w=0.5u l=38.27u
XR2_14 r2_13 r2_14 VSS rhigh w=0.5u l=38.27u
XR2_15 r2_14 r2_15 VSS rhigh w=0.5u l=38.27u
XR2_16 r2_15 r2_16 VSS rhigh w=0.5u l=38.27u
XR2_17 r2_16 r2_17 VSS rhigh w=0.5u l=38.27u
XR2_18 r2_17 r2_18 VSS rhigh w=0.5u l=38.27u
XR2_19 r2_18 r2_19 VSS rhigh w=0.5u l=38.27u
XR2_20 r2_19 r2_20 VSS rhigh w=0.5u l=38.27u
XR2_21 r2_20 r2_21 VSS rhigh w=0.5u l=38.27u
XR2_22 r2_21 r2_22 VSS rhigh w=0.5u l=38.27u
XR2_23 r2_22 r2_23 VSS rhigh w=0.5u l=38.27u
XR2_24 r2_23 r2_24 VSS rhigh w=0.5u l=38.27u
XR2_25 r2_24 r2_25 VSS rhigh w=0.5u l=38.27u
XR2_26 r2_25 r2_26 VSS rhigh w=0.5u l=38.27u
XR2_27 r2_26 r2_27 VSS rhigh w=0.5u l=38.27u
XR2_28 r2_27 r2_28 VSS rhigh w=0.5u l=38.27u
XR2_29 r2_28 r2_29 VSS rhigh w=0.5u l=38.27u
XR2_30 r2_29 r2_30 VSS rhigh w=0.5u l=38.27u
XR2_31 r2_30 r2_31 VSS rhigh w=0.5u l=38.27u
XR2_32 r2_31 VSS VSS rhigh w=0.5u l=38.27u
XCT VOUT G cap_cmim w=29.4u l=29.4u
XCB G VSS cap_cmim w=33u l=33u
XM1 D G VSS VSS sg13_hv_nmos w=1u l=9u
* XRP: was VOUT D VSS rppd w=0.5u l=2300u; drawn as 57 series segments (layout/cascade.py)
XRP_1 VOUT rp_1 VSS rppd w=0.5u l=40.085u
XRP_2 rp_1 rp_2 VSS rppd w=0.5u l=40.085u
XRP_3 rp_2 rp_3 VSS rppd w=0.5u l=40.085u
XRP_4 rp_3 rp_4 VSS rppd w=0.5u l=40.085u
XRP_5 rp_4 rp_5 VSS rppd w=0.5u l=40.085u
XRP_6 rp_5 rp_6 VSS rppd w=0.5u l=40.085u
XRP_7 rp_6 rp_7 VSS rppd w=0.5u l=40.085u
XRP_8 rp_7 rp_8 VSS rppd w=0.5u l=40.085u
XRP_9 rp_8 rp_9 VSS rppd w=0.5u l=40.085u
XRP_10 rp_9 rp_10 VSS rppd w=0.5u l=40.085u
XRP_11 rp_10 rp_11 VSS rppd w=0.5u l=40.085u
XRP_12 rp_11 rp_12 VSS rppd w=0.5u l=40.085u
XRP_13 rp_12 rp_13 VSS rppd w=0.5u l=40.085u
XRP_14 rp_13 rp_14 VSS rppd w=0.5u l=40.085u
XRP_15 rp_14 rp_15 VSS rppd w=0.5u l=40.085u
XRP_16 rp_15 rp_16 VSS rppd w=0.5u l=40.085u
XRP_17 rp_16 rp_17 VSS rppd w=0.5u l=40.085u
XRP_18 rp_17 rp_18 VSS rppd w=0.5u l=40.085u
XRP_19 rp_18 rp_19 VSS rppd w=0.5u l=40.085u
XRP_20 rp_19 rp_20 VSS rppd w=0.5u l=40.085u
XRP_21 rp_20 rp_21 VSS rppd w=0.5u l=40.085u
XRP_22 rp_21 rp_22 VSS rppd w=0.5u l=40.085u
XRP_23 rp_22 rp_23 VSS rppd w=0.5u l=40.085u
XRP_24 rp_23 rp_24 VSS rppd w=0.5u l=40.085u
XRP_25 rp_24 rp_25 VSS rppd w=0.5u l=40.085u
XRP_26 rp_25 rp_26 VSS rppd w=0.5u l=40.085u
XRP_27 rp_26 rp_27 VSS rppd w=0.5u l=40.085u
XRP_28 rp_27 rp_28 VSS rppd w=0.5u l=40.085u
XRP_29 rp_28 rp_29 VSS rppd w=0.5u l=40.085u
XRP_30 rp_29 rp_30 VSS rppd w=0.5u l=40.085u
XRP_31 rp_30 rp_31 VSS rppd w=0.5u l=40.085u
XRP_32 rp_31 rp_32 VSS rppd w=0.5u l=40.085u
XRP_33 rp_32 rp_33 VSS rppd w=0.5u l=40.085u
XRP_34 rp_33 rp_34 VSS rppd w=0.5u l=40.085u
XRP_35 rp_34 rp_35 VSS rppd w=0.5u l=40.085u
XRP_36 rp_35 rp_36 VSS rppd w=0.5u l=40.085u
XRP_37 rp_36 rp_37 VSS rppd w=0.5u l=40.085u
XRP_38 rp_37 rp_38 VSS rppd w=0.5u l=40.085u
XRP_39 rp_38 rp_39 VSS rppd w=0.5u l=40.085u
XRP_40 rp_39 rp_40 VSS rppd w=0.5u l=40.085u
XRP_41 rp_40 rp_41 VSS rppd w=0.5u l=40.085u
XRP_42 rp_41 rp_42 VSS rppd w=0.5u l=40.085u
XRP_43 rp_42 rp_43 VSS rppd w=0.5u l=40.085u
XRP_44 rp_43 rp_44 VSS rppd w=0.5u l=40.085u
XRP_45 rp_44 rp_45 VSS rppd w=0.5u l=40.085u
XRP_46 rp_45 rp_46 VSS rppd w=0.5u l=40.085u
XRP_47 rp_46 rp_47 VSS rppd w=0.5u l=40.085u
XRP_48 rp_47 rp_48 VSS rppd w=0.5u l=40.085u
XRP_49 rp_48 rp_49 VSS rppd w=0.5u l=40.085u
XRP_50 rp_49 rp_50 VSS rppd w=0.5u l=40.085u
XRP_51 rp_50 rp_51 VSS rppd w=0.5u l=40.085u
XRP_52 rp_51 rp_52 VSS rppd w=0.5u l=40.085u
XRP_53 rp_52 rp_53 VSS rppd w=0.5u l=40.085u
XRP_54 rp_53 rp_54 VSS rppd w=0.5u l=40.085u
XRP_55 rp_54 rp_55 VSS rppd w=0.5u l=40.085u
XRP_56 rp_55 rp_56 VSS rppd w=0.5u l=40.085u
XRP_57 rp_56 D VSS rppd w=0.5u l=40.085u
XM2 E D VOUT VOUT sg13_hv_pmos w=0.5u l=8u
XM3 E D VSS VSS sg13_hv_nmos w=0.5u l=8u
XMS VOUT E VSS VSS sg13_hv_nmos w=60u l=0.5u ng=12
XCF VOUT E cap_cmim w=30u l=30u
.ends ovlim
