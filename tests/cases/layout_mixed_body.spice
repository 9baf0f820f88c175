* ---------------------------------------------------------------------------
* layout_mixed_body.spice  tgate with a second NMOS whose body is on A
* ---------------------------------------------------------------------------

.subckt tgate A B C CB VDD VSS
XMN A C  B VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMN2 A C B A sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP A CB B VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
.ends tgate
