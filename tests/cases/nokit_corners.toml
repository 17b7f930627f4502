# Test input written for newcornerleak's tests: a corner table naming an unsupported kit.

kit = "nokit"

[corner.standby_typ]
use    = "room temperature"
models = "mos_tt"
vdd    = 0.90
temp   = 25

[grid]
temps    = [-40, 0, 40, 80, 125]
supplies = [0.75, 0.95, 1.15, 1.35, 1.55]
sections = ["mos_tt"]
