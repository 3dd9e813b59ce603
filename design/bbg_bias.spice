* bbg_bias: IBIAS mirror and the VBIAS diode
.subckt bbg_bias VDD VSS IBIAS VBIAS
* input diode and mirror
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMB2 NP IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* pmos mirror
XMB3 NP NP VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMB4 VBIAS NP VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* vbias diode, one unit of the input pair
XMB5 VBIAS VBIAS VSS VSS sg13_lv_nmos w=6u l=7.2u ng=1
.ends bbg_bias
