* bbg_clkgen: cp1 phases, bank phases at clk/8 and the bank code registers
.subckt bbg_clkgen VDD VSS CLK RST_N SIGN MAG0 MAG1 MAG2 MAG3 PH0 PH1 PH2 PH3
+ BKA BKA_B BKB BKB_B SA MA0 MA1 MA2 MA3 SB MB0 MB1 MB2 MB3

* input buffers
XIC1 CLK CLKB VDD VSS bbg_inv
XIC2 CLKB CK VDD VSS bbg_inv
XIR1 RST_N RSTB VDD VSS bbg_inv
XIR2 RSTB RN VDD VSS bbg_inv
XIR3 RN R VDD VSS bbg_inv

* cp1 phases: ph0 and ph1 never high together, ph2 and ph3 are their complements.
* the complements pass an always-on transmission gate where the true phases pass
* an inverter, so both leave through two stages. clkb reaches its nor through such
* a gate too, level with ck, so that ph0 and ph1 are equally wide
XTC CLKB CLKT VDD VSS VDD VSS bbg_tg
XP0 CLKT D1 NP0 VDD VSS bbg_nor2
XP1 CK D0 NP1 VDD VSS bbg_nor2
XD0 NP0 D0 VDD VSS bbg_delay
XD1 NP1 D1 VDD VSS bbg_delay
XRP NP0 RP VDD VSS bbg_inv
XTP NP0 TP VDD VSS VDD VSS bbg_tg
XRQ NP1 RQ VDD VSS bbg_inv
XTQ NP1 TQ VDD VSS VDD VSS bbg_tg
XOP0A RP PH0 VDD VSS bbg_inv
XOP0B RP PH0 VDD VSS bbg_inv
XOP0C RP PH0 VDD VSS bbg_inv
XOP0D RP PH0 VDD VSS bbg_inv
XOP2A TP PH2 VDD VSS bbg_inv
XOP2B TP PH2 VDD VSS bbg_inv
XOP2C TP PH2 VDD VSS bbg_inv
XOP2D TP PH2 VDD VSS bbg_inv
XOP1A RQ PH1 VDD VSS bbg_inv
XOP1B RQ PH1 VDD VSS bbg_inv
XOP1C RQ PH1 VDD VSS bbg_inv
XOP1D RQ PH1 VDD VSS bbg_inv
XOP3A TQ PH3 VDD VSS bbg_inv
XOP3B TQ PH3 VDD VSS bbg_inv
XOP3C TQ PH3 VDD VSS bbg_inv
XOP3D TQ PH3 VDD VSS bbg_inv

* divide by eight, a ripple of toggle flops
XF0 Q0B CK CLKB RN R Q0 Q0B VDD VSS bbg_dffr
XK1 Q0 K1 VDD VSS bbg_inv
XK1B K1 K1B VDD VSS bbg_inv
XF1 Q1B K1 K1B RN R Q1 Q1B VDD VSS bbg_dffr
XK2 Q1 K2 VDD VSS bbg_inv
XK2B K2 K2B VDD VSS bbg_inv
XF2 Q2B K2 K2B RN R Q2 Q2B VDD VSS bbg_dffr

* bank phases: bank a amplifies while bka is high, bank b while bkb is high.
* q2 passes a transmission gate to stay level with q2b, one inverter behind it
XTD Q2 Q2T VDD VSS VDD VSS bbg_tg
XBA Q2T DB NA VDD VSS bbg_nor2
XBB Q2B DA NB VDD VSS bbg_nor2
XDA NA DA VDD VSS bbg_delay_bank
XDB NB DB VDD VSS bbg_delay_bank
XRA NA RA VDD VSS bbg_inv
XTA NA TA VDD VSS VDD VSS bbg_tg
XRB NB RB VDD VSS bbg_inv
XTB NB TB VDD VSS VDD VSS bbg_tg
XOBAA RA BKA VDD VSS bbg_inv
XOBAB RA BKA VDD VSS bbg_inv
XOBAC TA BKA_B VDD VSS bbg_inv
XOBAD TA BKA_B VDD VSS bbg_inv
XOBBA RB BKB VDD VSS bbg_inv
XOBBB RB BKB VDD VSS bbg_inv
XOBBC TB BKB_B VDD VSS bbg_inv
XOBBD TB BKB_B VDD VSS bbg_inv

* bank code registers: each bank takes the code as the other bank starts to amplify.
* their clocks leave na and nb through inverters of their own, so the ten flip-flops
* do not load ra and rb and skew the bank phases against their complements
XCA0 NB KAN VDD VSS bbg_inv
XCA1 KAN KA VDD VSS bbg_inv
XCB0 NA KBN VDD VSS bbg_inv
XCB1 KBN KB VDD VSS bbg_inv
XGS SIGN SA KA KAN RN R VDD VSS bbg_dffq
XGA0 MAG0 MA0 KA KAN RN R VDD VSS bbg_dffq
XGA1 MAG1 MA1 KA KAN RN R VDD VSS bbg_dffq
XGA2 MAG2 MA2 KA KAN RN R VDD VSS bbg_dffq
XGA3 MAG3 MA3 KA KAN RN R VDD VSS bbg_dffq
XHS SIGN SB KB KBN RN R VDD VSS bbg_dffq
XHB0 MAG0 MB0 KB KBN RN R VDD VSS bbg_dffq
XHB1 MAG1 MB1 KB KBN RN R VDD VSS bbg_dffq
XHB2 MAG2 MB2 KB KBN RN R VDD VSS bbg_dffq
XHB3 MAG3 MB3 KB KBN RN R VDD VSS bbg_dffq
.ends bbg_clkgen

* gates
.subckt bbg_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bbg_inv

.subckt bbg_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA N1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPB Y B N1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bbg_nor2

.subckt bbg_nand2 A B Y VDD VSS
XMNA N1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB Y B N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bbg_nand2

* transmission gate, on while EN is high and ENB low
.subckt bbg_tg A Y EN ENB VDD VSS
XMN Y EN A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y ENB A VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends bbg_tg

* slow inverter pair for the cp1 non-overlap gap
.subckt bbg_delay A Y VDD VSS
XMN1 M A VSS VSS sg13_lv_nmos w=0.5u l=1.15u ng=1
XMP1 M A VDD VDD sg13_lv_pmos w=0.5u l=1.15u ng=1
XMN2 Y M VSS VSS sg13_lv_nmos w=0.5u l=1.15u ng=1
XMP2 Y M VDD VDD sg13_lv_pmos w=0.5u l=1.15u ng=1
.ends bbg_delay

* the same for the bank gap, slower because the bank gap must be wider
.subckt bbg_delay_bank A Y VDD VSS
XMN1 M A VSS VSS sg13_lv_nmos w=0.5u l=1.3u ng=1
XMP1 M A VDD VDD sg13_lv_pmos w=0.5u l=1.3u ng=1
XMN2 Y M VSS VSS sg13_lv_nmos w=0.5u l=1.3u ng=1
XMP2 Y M VDD VDD sg13_lv_pmos w=0.5u l=1.3u ng=1
.ends bbg_delay_bank

* rising-edge flip-flop with asynchronous reset (rn low, r high), both clock phases given
.subckt bbg_dffr D CK CKB RN R Q QB VDD VSS
XT0 D M CKB CK VDD VSS bbg_tg
XN0 M RN MB VDD VSS bbg_nand2
XI0 MB MF VDD VSS bbg_inv
XT1 MF M CK CKB VDD VSS bbg_tg
XT2 MB S CK CKB VDD VSS bbg_tg
XN1 S R Q VDD VSS bbg_nor2
XI1 Q QB VDD VSS bbg_inv
XT3 QB S CKB CK VDD VSS bbg_tg
.ends bbg_dffr

* the same flip-flop with Q only
.subckt bbg_dffq D Q CK CKB RN R VDD VSS
XF D CK CKB RN R Q QB VDD VSS bbg_dffr
.ends bbg_dffq
