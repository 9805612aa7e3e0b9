# ============================================================================
# adsm_crossings.toml    three crossing corners of a test tree
# ============================================================================

include = ["signoff/adsm.limits.toml", "signoff/adsm.toml"]

[[corner]]
name    = "sf_cold_low"
process = "sf"
vdd     = 0.40
temp    = -20

[[corner]]
name    = "fs_hot_high"
process = "fs"
vdd     = 0.60
temp    = 85

[[corner]]
name    = "ss_cold_low_passives_low"
process = "ss"
vdd     = 0.40
temp    = -20
res     = "low"
cap     = "low"
