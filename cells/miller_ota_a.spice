* ---------------------------------------------------------------------------
* miller_ota_a.spice  two-stage Miller op-amp with power-down, group a
* ---------------------------------------------------------------------------
* rendered by erisc netlist from erisc/templates/cells/miller_ota.spice.j2, design/ecg_lpf.toml and build/ecg_lpf/sized.json
* serves s1_i1, s1_i2, s2_i1, s2_i2, s3_i1

.subckt miller_ota_a INP INN OUT IBIAS EN VDD VSS

* bias mirror
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* input pair and load
XM1 d1 INN tail VSS sg13_lv_nmos w=4u l=8u ng=4
XM2 x1 INP tail VSS sg13_lv_nmos w=4u l=8u ng=4
XM3 d1 d1 VDD VDD sg13_lv_pmos w=12u l=4u ng=12
XM4 x1 d1 VDD VDD sg13_lv_pmos w=12u l=4u ng=12
XM5 tail IBIAS foot VSS sg13_lv_nmos w=9u l=4u ng=9

* output stage and compensation
XM6 OUT x1 head VDD sg13_lv_pmos w=14u l=0.35u ng=14
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=23u l=4u ng=23
XCC x1 OUT cap_cmim w=26u l=26u

* power-down; MN3 and MP4 stack with the tail and M6, whose leakage in
* weak inversion is a tenth of their current at ff_hot
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP1 d1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 x1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP3 tail EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 foot EN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMP4 head ENB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
.ends miller_ota_a
