# ---------------------------------------------------------------------------
# synth_grid_garbled_no_units.toml  a synthesised case without units
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
