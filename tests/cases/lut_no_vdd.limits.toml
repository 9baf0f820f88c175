# ---------------------------------------------------------------------------
# lut_no_vdd.limits.toml  a corner without its supply
# ---------------------------------------------------------------------------

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold"
process = "ss"
temp = -40
