* ---------------------------------------------------------------------------
* tgate.spice  transmission-gate switch
* ---------------------------------------------------------------------------
* rendered by erisc netlist from {{ source }} and {{ design_file }}
{% set d = cells.tgate.devices %}

.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w={{ d.MN.w|um }} l={{ d.MN.l|um }} ng={{ d.MN.ng }}
XMP A CB B VDD sg13_lv_pmos w={{ d.MP.w|um }} l={{ d.MP.l|um }} ng={{ d.MP.ng }}
.ends tgate
