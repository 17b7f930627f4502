# Test input written for newcornerleak's tests: a corner table that is not valid TOML.

kit = "ihp-sg13g2"

[corner.standby_typ
models = "mos_tt"
vdd    = 0.90 0.95
temp   = 25
