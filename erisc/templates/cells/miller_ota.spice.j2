* ---------------------------------------------------------------------------
* miller_ota.spice  two-stage Miller op-amp with power-down
* ---------------------------------------------------------------------------
* rendered by erisc netlist from {{ source }} and {{ design_file }}
{% set c = cells.miller_ota %}
{% set d = c.devices %}
{% macro mos(name, drain, gate, src, body, model) -%}
X{{ name }} {{ drain }} {{ gate }} {{ src }} {{ body }} {{ model }} w={{ d[name].w|um }} l={{ d[name].l|um }} ng={{ d[name].ng }}
{%- endmacro %}

.subckt miller_ota INP INN OUT IBIAS EN VDD VSS

* bias mirror
{{ mos("M8", "IBIAS", "IBIAS", "VSS", "VSS", "sg13_lv_nmos") }}

* input pair and load
{{ mos("M1", "d1", "INN", "tail", "VSS", "sg13_lv_nmos") }}
{{ mos("M2", "x1", "INP", "tail", "VSS", "sg13_lv_nmos") }}
{{ mos("M3", "d1", "d1", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("M4", "x1", "d1", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("M5", "tail", "IBIAS", "VSS", "VSS", "sg13_lv_nmos") }}

* output stage and compensation
{{ mos("M6", "OUT", "x1", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("M7", "OUT", "IBIAS", "VSS", "VSS", "sg13_lv_nmos") }}
XCC x1 OUT cap_cmim w={{ c.cc_w|um }} l={{ c.cc_l|um }}

* power-down
{{ mos("MIN", "ENB", "EN", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("MIP", "ENB", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MP1", "d1", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MP2", "x1", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MP3", "tail", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MN1", "IBIAS", "ENB", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("MN2", "OUT", "ENB", "VSS", "VSS", "sg13_lv_nmos") }}
.ends miller_ota
