* bbg_bias: IBIAS mirror and the VBIAS diode; sizes written by jinzu size amp --spec specs/bbg.toml
.subckt bbg_bias VDD VSS IBIAS VBIAS
* input diode and mirror
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
XMB2 NP IBIAS VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
* pmos mirror
XMB3 NP NP VDD VDD sg13_lv_pmos w=4.6u l=4u ng=1
XMB4 VBIAS NP VDD VDD sg13_lv_pmos w=4.6u l=4u ng=1
* vbias diode, one unit of the input pair
XMB5 VBIAS VBIAS VSS VSS sg13_lv_nmos w=5.2u l=8.3u ng=1
.ends bbg_bias
