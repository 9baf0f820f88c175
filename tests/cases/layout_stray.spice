* ---------------------------------------------------------------------------
* layout_stray.spice  tgate with a resistor line that no generator draws
* ---------------------------------------------------------------------------

.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
R1 A B 1k
XMP A CB B VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends tgate
