# ---------------------------------------------------------------------------
# synth_grid_garbled_units.toml  a synthesised case with its units as a float
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
units           = 57.0
