# ---------------------------------------------------------------------------
# synth_grid_garbled_outcome.toml  a case whose outcome is misspelt
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesized"
units           = 57
