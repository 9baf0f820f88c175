* ---------------------------------------------------------------------------
* {{ group.cell }}.spice  two-stage Miller op-amp with power-down, group {{ group.name }}
* ---------------------------------------------------------------------------
* rendered by erisc netlist from {{ source }}, {{ design_file }} and {{ sized_file }}
* serves {{ group.members | join(', ') }}
{% set d = group.devices %}
{% macro mos(name, drain, gate, src, body, model) -%}
X{{ name }} {{ drain }} {{ gate }} {{ src }} {{ body }} {{ model }} w={{ d[name].w|um }} l={{ d[name].l|um }} ng={{ d[name].ng }}
{%- endmacro %}

.subckt {{ group.cell }} INP INN OUT IBIAS EN VDD VSS

* bias mirror
{{ mos("M8", "IBIAS", "IBIAS", "VSS", "VSS", "sg13_lv_nmos") }}

* input pair and load
{{ mos("M1", "d1", "INN", "tail", "VSS", "sg13_lv_nmos") }}
{{ mos("M2", "x1", "INP", "tail", "VSS", "sg13_lv_nmos") }}
{{ mos("M3", "d1", "d1", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("M4", "x1", "d1", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("M5", "tail", "IBIAS", "foot", "VSS", "sg13_lv_nmos") }}

* output stage and compensation
{{ mos("M6", "OUT", "x1", "head", "VDD", "sg13_lv_pmos") }}
{{ mos("M7", "OUT", "IBIAS", "VSS", "VSS", "sg13_lv_nmos") }}
XCC x1 OUT cap_cmim w={{ group.cc.w|um }} l={{ group.cc.l|um }}

* power-down; MN3 and MP4 stack with the tail and M6, whose leakage in
* weak inversion is a tenth of their current at ff_hot
{{ mos("MIN", "ENB", "EN", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("MIP", "ENB", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MP1", "d1", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MP2", "x1", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MP3", "tail", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("MN1", "IBIAS", "ENB", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("MN2", "OUT", "ENB", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("MN3", "foot", "EN", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("MP4", "head", "ENB", "VDD", "VDD", "sg13_lv_pmos") }}
.ends {{ group.cell }}
