* bbg_amp: grounded-source pair, pmos mirror load, class-ab output; sizes written by jinzu size amp --spec specs/bbg.toml
.subckt bbg_amp VDD VSS INP INN VAMP CMP RST_N
* input pair, two units each, sources on VSS
XM1A D1 INN VSS VSS sg13_lv_nmos w=5.2u l=8.3u ng=1
XM1B D1 INN VSS VSS sg13_lv_nmos w=5.2u l=8.3u ng=1
XM2A CMP INP VSS VSS sg13_lv_nmos w=5.2u l=8.3u ng=1
XM2B CMP INP VSS VSS sg13_lv_nmos w=5.2u l=8.3u ng=1
* mirror load, two units each
XM3A D1 D1 VDD VDD sg13_lv_pmos w=4.8u l=3.2u ng=1
XM3B D1 D1 VDD VDD sg13_lv_pmos w=4.8u l=3.2u ng=1
XM4A CMP D1 VDD VDD sg13_lv_pmos w=4.8u l=3.2u ng=1
XM4B CMP D1 VDD VDD sg13_lv_pmos w=4.8u l=3.2u ng=1
* sink drive: copy of the inn current less three quarters of the inp current
XM5 D5 D1 VDD VDD sg13_lv_pmos w=14.4u l=3.2u ng=6
XMS D5 INP VSS VSS sg13_lv_nmos w=15.6u l=9.2u ng=3
XM6 D5 D5 VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* output pair
XMP VAMP CMP VDD VDD sg13_lv_pmos w=32u l=2u ng=8
XMN VAMP D5 VSS VSS sg13_lv_nmos w=15u l=2u ng=8
* reset
XMI1 RST RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 RST RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR1 CMP RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR2 D5 RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMR3 VAMP RST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends bbg_amp
