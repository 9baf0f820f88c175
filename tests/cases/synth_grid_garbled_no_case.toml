# ---------------------------------------------------------------------------
# synth_grid_garbled_no_case.toml  a single [case] table, not an array of cases
# ---------------------------------------------------------------------------

[case]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "synthesised"
units           = 57
