* ---------------------------------------------------------------------------
* layout_garbled.spice  tgate with a channel length that carries no known unit
* ---------------------------------------------------------------------------

.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w=0.3u l=0.5x ng=1
XMP A CB B VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends tgate
