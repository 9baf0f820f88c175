# ---------------------------------------------------------------------------
# synth_grid_garbled_both.toml  a refused case that carries units as well
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "refused"
units           = 57
message         = "section 2: refused here"
