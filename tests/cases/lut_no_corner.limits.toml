# ---------------------------------------------------------------------------
# lut_no_corner.limits.toml  a limits file without corners
# ---------------------------------------------------------------------------

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "f3db"
figure = "gain.f3db_hz"
min = 117.5
max = 132.5
unit = "Hz"
