# ---------------------------------------------------------------------------
# lut_garbled.limits.toml  a limits file that is not TOML
# ---------------------------------------------------------------------------

kit = "ihp-sg13g2"

[[corner]
name = "tt"
vdd = 
