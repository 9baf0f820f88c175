* ---------------------------------------------------------------------------
* layout_ota_large.spice  op-amp group at the sizer's largest finger counts
* ---------------------------------------------------------------------------

.subckt miller_ota_a INP INN OUT IBIAS EN VDD VSS

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=1

* input pair and load
XM1 d1 INN tail VSS sg13_lv_nmos w=16u l=8u ng=16
XM2 x1 INP tail VSS sg13_lv_nmos w=16u l=8u ng=16
XM3 d1 d1 VDD VDD sg13_lv_pmos w=8u l=8u ng=8
XM4 x1 d1 VDD VDD sg13_lv_pmos w=8u l=8u ng=8
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=24u l=8u ng=24

* output stage and compensation
XM6 OUT x1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=60
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=160u l=8u ng=160
XCC x1 OUT cap_cmim w=34u l=34u

* power-down
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 x1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP3 tail EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends miller_ota_a
