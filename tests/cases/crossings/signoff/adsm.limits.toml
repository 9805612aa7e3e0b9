# ============================================================================
# adsm.limits.toml    three corners of a test tree
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.45
temp    = 27

[[corner]]
name    = "ss_cold_low"
process = "ss"
vdd     = 0.40
temp    = -20
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot_high"
process = "ff"
vdd     = 0.60
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "total_current"
figure = "idle.i_total_na"
max    = 1000
unit   = "nA"
