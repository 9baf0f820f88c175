# ---------------------------------------------------------------------------
# synth_grid_garbled_repeat.toml  the same order and ratio twice
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
units           = 57

[[case]]
order           = 4
ratio           = 96
fclk_hz         = 12000.0
stopband_hz     = 300.0
stopband_db_min = 28.98
outcome         = "refused"
message         = "section 2: refused here"

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
units           = 59
