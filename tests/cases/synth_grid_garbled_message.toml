# ---------------------------------------------------------------------------
# synth_grid_garbled_message.toml  a refused case with an empty message
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
stopband_db_min = 14.1
outcome         = "refused"
message         = ""
