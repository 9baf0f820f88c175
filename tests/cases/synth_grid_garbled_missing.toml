# ---------------------------------------------------------------------------
# synth_grid_garbled_missing.toml  a case without its stop-band attenuation
# ---------------------------------------------------------------------------

[[case]]
order           = 2
ratio           = 32
fclk_hz         = 4000.0
stopband_hz     = 300.0
outcome         = "synthesised"
units           = 57
