* bbg_adder: two banks of C1, C2, C3 and CF, core switches, CF's bottom-plate switches in the isolated p-well
.subckt bbg_adder VDD VSS VREF VBIAS X VPW VLOW VGH BKA BKA_B BKB BKB_B SA MA0 MA1 MA2 MA3 SB MB0 MB1 MB2 MB3 GPA GPB GNA GNB
* bank A: summing node SUMA, node F FA
XS1NA SUMA BKA X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS1PA SUMA BKA_B X VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS2NA SUMA BKA_B VBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2PA SUMA BKA VBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS3NA FA BKA_B VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS3PA FA BKA VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
* bank A: plate phase, two inverters after BKA
XDNAN DNA BKA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDNAP DNA BKA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDPAN DPA DNA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDPAP DPA DNA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bank A: bit 0 plate P2A0 to VREF when DNA and MA0 are high, else VSS
XG2A0NA G2A0M DNA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A0NB G2A0 MA0 G2A0M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A0PA G2A0 DNA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2A0PB G2A0 MA0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2A0N H2A0 G2A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2A0P H2A0 G2A0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2A0N P2A0 H2A0 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2A0P P2A0 G2A0 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2A0 P2A0 G2A0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank A: bit 1 plate P2A1 to VREF when DNA and MA1 are high, else VSS
XG2A1NA G2A1M DNA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A1NB G2A1 MA1 G2A1M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A1PA G2A1 DNA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2A1PB G2A1 MA1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2A1N H2A1 G2A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2A1P H2A1 G2A1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2A1N P2A1 H2A1 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2A1P P2A1 G2A1 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2A1 P2A1 G2A1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank A: bit 2 plate P2A2 to VREF when DNA and MA2 are high, else VSS
XG2A2NA G2A2M DNA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A2NB G2A2 MA2 G2A2M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A2PA G2A2 DNA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2A2PB G2A2 MA2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2A2N H2A2 G2A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2A2P H2A2 G2A2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2A2N P2A2 H2A2 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2A2P P2A2 G2A2 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2A2 P2A2 G2A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank A: bit 3 plate P2A3 to VREF when DNA and MA3 are high, else VSS
XG2A3NA G2A3M DNA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A3NB G2A3 MA3 G2A3M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2A3PA G2A3 DNA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2A3PB G2A3 MA3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2A3N H2A3 G2A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2A3P H2A3 G2A3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2A3N P2A3 H2A3 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2A3P P2A3 G2A3 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2A3 P2A3 G2A3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank A: sign plate P1A to VREF when DPA and SA are high, else VSS
XG1ANA G1AM DPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1ANB G1A SA G1AM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1APA G1A DPA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG1APB G1A SA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH1AN H1A G1A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH1AP H1A G1A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR1AN P1A H1A VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR1AP P1A G1A VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ1A P1A G1A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank A: CF's bottom plate PFA, to VPW while amplifying and to VSS while biasing, in the isolated p-well
XFPA PFA GPA VPW VLOW sg13_lv_nmos w=4u l=0.13u ng=1
XFNA PFA GSA VSS VLOW sg13_lv_nmos w=4u l=0.13u ng=1
XDUA GMA DPA VGH VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDLA GSA VSS GMA VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDDA GSA GNA VLOW VLOW sg13_lv_nmos w=1u l=0.13u ng=1
* bank A: capacitors, PLUS on the top plate
XC2A0_0 SUMA P2A0 cap_cmim w=4.5u l=4.5u
XC2A1_0 SUMA P2A1 cap_cmim w=4.5u l=4.5u
XC2A1_1 SUMA P2A1 cap_cmim w=4.5u l=4.5u
XC2A2_0 SUMA P2A2 cap_cmim w=4.5u l=4.5u
XC2A2_1 SUMA P2A2 cap_cmim w=4.5u l=4.5u
XC2A2_2 SUMA P2A2 cap_cmim w=4.5u l=4.5u
XC2A2_3 SUMA P2A2 cap_cmim w=4.5u l=4.5u
XC2A3_0 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_1 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_2 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_3 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_4 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_5 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_6 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC2A3_7 SUMA P2A3 cap_cmim w=4.5u l=4.5u
XC1A_0 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_1 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_2 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_3 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_4 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_5 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_6 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_7 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_8 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_9 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_10 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_11 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_12 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_13 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_14 SUMA P1A cap_cmim w=4.5u l=4.5u
XC1A_15 SUMA P1A cap_cmim w=4.5u l=4.5u
XC3A_0 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_1 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_2 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_3 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_4 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_5 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_6 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_7 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_8 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_9 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_10 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_11 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_12 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_13 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_14 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_15 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_16 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_17 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_18 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_19 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_20 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_21 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_22 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_23 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_24 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_25 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_26 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_27 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_28 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_29 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_30 FA SUMA cap_cmim w=4.5u l=4.5u
XC3A_31 FA SUMA cap_cmim w=4.5u l=4.5u
XCFA_0 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_1 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_2 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_3 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_4 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_5 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_6 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_7 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_8 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_9 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_10 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_11 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_12 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_13 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_14 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_15 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_16 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_17 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_18 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_19 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_20 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_21 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_22 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_23 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_24 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_25 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_26 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_27 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_28 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_29 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_30 FA PFA cap_cmim w=4.5u l=4.5u
XCFA_31 FA PFA cap_cmim w=4.5u l=4.5u
* bank B: summing node SUMB, node F FB
XS1NB SUMB BKB X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS1PB SUMB BKB_B X VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS2NB SUMB BKB_B VBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2PB SUMB BKB VBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1
XS3NB FB BKB_B VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS3PB FB BKB VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
* bank B: plate phase, two inverters after BKB
XDNBN DNB BKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDNBP DNB BKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDPBN DPB DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDPBP DPB DNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* bank B: bit 0 plate P2B0 to VREF when DNB and MB0 are high, else VSS
XG2B0NA G2B0M DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B0NB G2B0 MB0 G2B0M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B0PA G2B0 DNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2B0PB G2B0 MB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2B0N H2B0 G2B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2B0P H2B0 G2B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2B0N P2B0 H2B0 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2B0P P2B0 G2B0 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2B0 P2B0 G2B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank B: bit 1 plate P2B1 to VREF when DNB and MB1 are high, else VSS
XG2B1NA G2B1M DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B1NB G2B1 MB1 G2B1M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B1PA G2B1 DNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2B1PB G2B1 MB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2B1N H2B1 G2B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2B1P H2B1 G2B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2B1N P2B1 H2B1 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2B1P P2B1 G2B1 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2B1 P2B1 G2B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank B: bit 2 plate P2B2 to VREF when DNB and MB2 are high, else VSS
XG2B2NA G2B2M DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B2NB G2B2 MB2 G2B2M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B2PA G2B2 DNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2B2PB G2B2 MB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2B2N H2B2 G2B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2B2P H2B2 G2B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2B2N P2B2 H2B2 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2B2P P2B2 G2B2 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2B2 P2B2 G2B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank B: bit 3 plate P2B3 to VREF when DNB and MB3 are high, else VSS
XG2B3NA G2B3M DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B3NB G2B3 MB3 G2B3M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG2B3PA G2B3 DNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG2B3PB G2B3 MB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH2B3N H2B3 G2B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2B3P H2B3 G2B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR2B3N P2B3 H2B3 VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR2B3P P2B3 G2B3 VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ2B3 P2B3 G2B3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank B: sign plate P1B to VREF when DPB and SB are high, else VSS
XG1BNA G1BM DPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1BNB G1B SB G1BM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XG1BPA G1B DPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XG1BPB G1B SB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH1BN H1B G1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH1BP H1B G1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XR1BN P1B H1B VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR1BP P1B G1B VREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XZ1B P1B G1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* bank B: CF's bottom plate PFB, to VPW while amplifying and to VSS while biasing, in the isolated p-well
XFPB PFB GPB VPW VLOW sg13_lv_nmos w=4u l=0.13u ng=1
XFNB PFB GSB VSS VLOW sg13_lv_nmos w=4u l=0.13u ng=1
XDUB GMB DPB VGH VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDLB GSB VSS GMB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDDB GSB GNB VLOW VLOW sg13_lv_nmos w=1u l=0.13u ng=1
* bank B: capacitors, PLUS on the top plate
XC2B0_0 SUMB P2B0 cap_cmim w=4.5u l=4.5u
XC2B1_0 SUMB P2B1 cap_cmim w=4.5u l=4.5u
XC2B1_1 SUMB P2B1 cap_cmim w=4.5u l=4.5u
XC2B2_0 SUMB P2B2 cap_cmim w=4.5u l=4.5u
XC2B2_1 SUMB P2B2 cap_cmim w=4.5u l=4.5u
XC2B2_2 SUMB P2B2 cap_cmim w=4.5u l=4.5u
XC2B2_3 SUMB P2B2 cap_cmim w=4.5u l=4.5u
XC2B3_0 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_1 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_2 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_3 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_4 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_5 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_6 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC2B3_7 SUMB P2B3 cap_cmim w=4.5u l=4.5u
XC1B_0 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_1 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_2 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_3 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_4 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_5 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_6 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_7 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_8 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_9 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_10 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_11 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_12 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_13 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_14 SUMB P1B cap_cmim w=4.5u l=4.5u
XC1B_15 SUMB P1B cap_cmim w=4.5u l=4.5u
XC3B_0 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_1 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_2 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_3 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_4 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_5 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_6 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_7 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_8 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_9 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_10 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_11 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_12 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_13 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_14 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_15 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_16 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_17 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_18 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_19 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_20 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_21 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_22 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_23 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_24 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_25 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_26 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_27 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_28 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_29 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_30 FB SUMB cap_cmim w=4.5u l=4.5u
XC3B_31 FB SUMB cap_cmim w=4.5u l=4.5u
XCFB_0 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_1 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_2 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_3 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_4 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_5 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_6 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_7 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_8 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_9 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_10 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_11 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_12 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_13 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_14 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_15 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_16 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_17 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_18 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_19 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_20 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_21 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_22 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_23 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_24 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_25 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_26 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_27 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_28 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_29 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_30 FB PFB cap_cmim w=4.5u l=4.5u
XCFB_31 FB PFB cap_cmim w=4.5u l=4.5u
.ends bbg_adder
