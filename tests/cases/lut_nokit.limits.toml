# ---------------------------------------------------------------------------
# lut_nokit.limits.toml  a limits file of another kit
# ---------------------------------------------------------------------------

kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
