# ---------------------------------------------------------------------------
# synth_grid_garbled_unknown.toml  a case whose units key is misspelt
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
unit            = 57
