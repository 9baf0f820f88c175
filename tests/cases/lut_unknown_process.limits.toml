# ---------------------------------------------------------------------------
# lut_unknown_process.limits.toml  a corner whose process has no MOS section
# ---------------------------------------------------------------------------

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "odd"
process = "typical"
vdd = 1.2
temp = 27
