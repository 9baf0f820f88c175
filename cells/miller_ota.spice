* ---------------------------------------------------------------------------
* miller_ota.spice  two-stage Miller op-amp with power-down
* ---------------------------------------------------------------------------
* rendered by erisc netlist from erisc/templates/cells/miller_ota.spice.j2 and design/ecg_lpf.toml

.subckt miller_ota INP INN OUT IBIAS EN VDD VSS

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* input pair and load
XM1 d1 INN tail VSS sg13_lv_nmos w=4u l=1u ng=2
XM2 x1 INP tail VSS sg13_lv_nmos w=4u l=1u ng=2
XM3 d1 d1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM4 x1 d1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* output stage and compensation
XM6 OUT x1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XCC x1 OUT cap_cmim w=18u l=18u

* power-down
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 x1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends miller_ota
