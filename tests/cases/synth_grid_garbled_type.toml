# ---------------------------------------------------------------------------
# synth_grid_garbled_type.toml  a case whose clock is a string
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = "4000.0"
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
units           = 57
