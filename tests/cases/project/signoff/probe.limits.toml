# ============================================================================
# probe.limits.toml    corners of the test project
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
