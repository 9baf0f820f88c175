* ---------------------------------------------------------------------------
* layout_multiplier.spice  tgate with its PMOS doubled by a multiplier
* ---------------------------------------------------------------------------

.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP A CB B VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=2
.ends tgate
