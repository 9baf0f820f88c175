* ---------------------------------------------------------------------------
* layout_ota_odd.spice  op-amp group with odd finger counts, lengths at 0.44 um
* ---------------------------------------------------------------------------

.subckt miller_ota_b INP INN OUT IBIAS EN VDD VSS

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2

* input pair and load
XM1 d1 INN tail VSS sg13_lv_nmos w=3u l=0.44u ng=3
XM2 x1 INP tail VSS sg13_lv_nmos w=3u l=0.44u ng=3
XM3 d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.43u ng=3
XM4 x1 d1 VDD VDD sg13_lv_pmos w=3u l=0.43u ng=3
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=5u l=2u ng=5

* output stage and compensation
XM6 OUT x1 VDD VDD sg13_lv_pmos w=5u l=0.35u ng=5
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=7u l=2u ng=7
XCC x1 OUT cap_cmim w=8u l=34u

* power-down
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 x1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP3 tail EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends miller_ota_b
