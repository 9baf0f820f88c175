* ---------------------------------------------------------------------------
* layout_small_cap.spice  miller_ota with a Miller capacitor 2.99 um high
* ---------------------------------------------------------------------------

.subckt miller_ota INP INN OUT IBIAS EN VDD VSS

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.64u l=8u ng=1

* input pair and load
XM1 d1 INN tail VSS sg13_lv_nmos w=3u l=4u ng=2
XM2 x1 INP tail VSS sg13_lv_nmos w=3u l=4u ng=2
XM3 d1 d1 VDD VDD sg13_lv_pmos w=1.6u l=0.5u ng=1
XM4 x1 d1 VDD VDD sg13_lv_pmos w=1.6u l=0.5u ng=1
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=0.96u l=8u ng=1

* output stage and compensation
XM6 OUT x1 VDD VDD sg13_lv_pmos w=27.2u l=0.5u ng=17
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=7.68u l=8u ng=12
XCC x1 OUT cap_cmim w=20u l=2.99u

* power-down
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 x1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP3 tail EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends miller_ota
