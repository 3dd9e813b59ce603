* bbg_clkls: four-phase clock level shifter, VDDAUX generator and VLOW selector of the negative region
.subckt bbg_clkls VDD VSS VPW VLOW VDDAUX PH0 PH1 PH2 PH3 PHL0 PHL1 PHL2 PHL3

* coupling capacitors, bottom plate on the shifted phase. with the top plate there, the
* series resistor of the kit's unit made the time step collapse at ss_cold_low
XC0_0 PH0 PHL0 cap_cmim w=9u l=9u
XC0_1 PH0 PHL0 cap_cmim w=9u l=9u
XC0_2 PH0 PHL0 cap_cmim w=9u l=9u
XC0_3 PH0 PHL0 cap_cmim w=9u l=9u
XC1_0 PH1 PHL1 cap_cmim w=9u l=9u
XC1_1 PH1 PHL1 cap_cmim w=9u l=9u
XC1_2 PH1 PHL1 cap_cmim w=9u l=9u
XC1_3 PH1 PHL1 cap_cmim w=9u l=9u
XC2_0 PH2 PHL2 cap_cmim w=9u l=9u
XC2_1 PH2 PHL2 cap_cmim w=9u l=9u
XC2_2 PH2 PHL2 cap_cmim w=9u l=9u
XC2_3 PH2 PHL2 cap_cmim w=9u l=9u
XC3_0 PH3 PHL3 cap_cmim w=9u l=9u
XC3_1 PH3 PHL3 cap_cmim w=9u l=9u
XC3_2 PH3 PHL3 cap_cmim w=9u l=9u
XC3_3 PH3 PHL3 cap_cmim w=9u l=9u

* low levels held at vlow: phl0 and phl1 by each other, phl2 and phl3 by their complements
XN0 PHL0 PHL1 VLOW VLOW sg13_lv_nmos w=1u l=0.13u ng=1
XN1 PHL1 PHL0 VLOW VLOW sg13_lv_nmos w=1u l=0.13u ng=1
XN2 PHL2 PHL0 VLOW VLOW sg13_lv_nmos w=0.15u l=0.13u ng=1
XN3 PHL3 PHL1 VLOW VLOW sg13_lv_nmos w=0.15u l=0.13u ng=1

* vddaux rectifier. cross-coupled on phl2 and phl3, so each side conducts only while the
* other true phase is high and never across a skewed edge
XP2 PHL2 PHL3 VDDAUX VDDAUX sg13_lv_pmos w=2u l=0.13u ng=1
XP3 PHL3 PHL2 VDDAUX VDDAUX sg13_lv_pmos w=2u l=0.13u ng=1
XCA_0 VDDAUX VLOW cap_cmim w=9u l=9u

* vlow reservoir, bottom plate on vlow for the same reason (ff_hot_high)
XCL_0 VSS VLOW cap_cmim w=9u l=9u
XCL_1 VSS VLOW cap_cmim w=9u l=9u

* vlow selector
XSP VPW GP VLOW VLOW sg13_lv_nmos w=1u l=0.13u ng=1
XSN VSS GN VLOW VLOW sg13_lv_nmos w=1u l=0.13u ng=1

* static path, holds the lower rail while vddaux is absent. xkp follows a negative vpw,
* and xks ties vlow to vss unless vpw is negative (xd) or the comparator has chosen vpw (xe).
* gk is pulled up from vdd through a core pmos stack, so xks also holds the well
* while vdd ramps
XKP VPW VSS VLOW VLOW sg13_lv_nmos w=1u l=0.5u ng=1
XKS VSS GK VLOW VLOW sg13_lv_nmos w=1u l=0.5u ng=1
XD GK VSS VPW VLOW sg13_lv_nmos w=1u l=1u ng=1
XE GK GP VLOW VLOW sg13_lv_nmos w=0.3u l=0.13u ng=1
XU0 GU VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1
XU1 GM VSS GU VDD sg13_lv_pmos w=0.15u l=40u ng=1
XU2 GK VSS GM VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

* comparator of vpw with vss
XBT TAIL VLOW VDDAUX VDDAUX sg13_lv_pmos w=0.15u l=20u ng=1
XIP DP VPW TAIL VDDAUX sg13_lv_pmos w=1u l=1u ng=1
XIN DN VSS TAIL VDDAUX sg13_lv_pmos w=1u l=1u ng=1
XLP DP DP VLOW VLOW sg13_lv_nmos w=0.5u l=2u ng=1
XLN DN DN VLOW VLOW sg13_lv_nmos w=0.5u l=2u ng=1

* hysteresis: a small current from a long stacked source added to the selected side's load
XHS0 HS1 VLOW VDDAUX VDDAUX sg13_lv_pmos w=0.15u l=30u ng=1
XHS1 HS2 VLOW HS1 VDDAUX sg13_lv_pmos w=0.15u l=30u ng=1
XHS2 HS3 VLOW HS2 VDDAUX sg13_lv_pmos w=0.15u l=30u ng=1
XHS3 HB VLOW HS3 VDDAUX sg13_lv_pmos w=0.15u l=30u ng=1
XHP DP CO HB VDDAUX sg13_lv_pmos w=0.5u l=0.13u ng=1
XHN DN Y HB VDDAUX sg13_lv_pmos w=0.5u l=0.13u ng=1

* branch currents compared, co high while vpw is above vss. the mirror sits on
* the vss side, so the stage draws no current while vpw is selected
XON MO DN VLOW VLOW sg13_lv_nmos w=0.25u l=2u ng=1
XMO MO MO VDDAUX VDDAUX sg13_lv_pmos w=0.5u l=2u ng=1
XMC CO MO VDDAUX VDDAUX sg13_lv_pmos w=0.5u l=2u ng=1
XOP CO DP VLOW VLOW sg13_lv_nmos w=0.3u l=2u ng=1

* selector gate drive. every stage is starved on one side, because co and y pass
* slowly through mid-rail and a full inverter there would load vddaux. gp, gn rise
* and y falls only through a long device, and each gate rises only while the other is
* low, so the switches never close together. gn stays low until co is high
XGPN GP CO VLOW VLOW sg13_lv_nmos w=0.15u l=0.13u ng=1
XGPP GP CO GPT VDDAUX sg13_lv_pmos w=0.3u l=0.13u ng=1
XGPQ GPT GN GPS VDDAUX sg13_lv_pmos w=0.3u l=0.13u ng=1
XGPL GPS VLOW VDDAUX VDDAUX sg13_lv_pmos w=0.15u l=40u ng=1
XYP Y CO VDDAUX VDDAUX sg13_lv_pmos w=0.3u l=0.13u ng=1
XYN Y CO YS VLOW sg13_lv_nmos w=0.15u l=0.13u ng=1
XYL YS VDDAUX VLOW VLOW sg13_lv_nmos w=0.15u l=40u ng=1
XGNN GN Y VLOW VLOW sg13_lv_nmos w=0.5u l=0.13u ng=1
XGNP GN Y GNT VDDAUX sg13_lv_pmos w=0.5u l=0.13u ng=1
XGNQ GNT GP GNS VDDAUX sg13_lv_pmos w=0.5u l=0.13u ng=1
XGNL GNS VLOW VDDAUX VDDAUX sg13_lv_pmos w=0.15u l=20u ng=1
.ends bbg_clkls
