* ---------------------------------------------------------------------------
* layout_foreign_model.spice  tgate with a resistor instance of the kit
* ---------------------------------------------------------------------------

.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP A CB B VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XR1 A B rppd w=0.5u l=2u
.ends tgate
