# ---------------------------------------------------------------------------
# lut_tt.limits.toml  the typical corner of ecg_lpf alone
# ---------------------------------------------------------------------------

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
