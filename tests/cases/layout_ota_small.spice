* ---------------------------------------------------------------------------
* layout_ota_small.spice  op-amp group at the sizer's smallest finger counts
* ---------------------------------------------------------------------------

.subckt miller_ota_b INP INN OUT IBIAS EN VDD VSS

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input pair and load
XM1 d1 INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2 x1 INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3 d1 d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4 x1 d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output stage and compensation
XM6 OUT x1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCC x1 OUT cap_cmim w=8u l=8u

* power-down
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 x1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP3 tail EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends miller_ota_b
