# ============================================================================
# probe.toml    design point of the test project
# ============================================================================

[resistor]
w = 0.35
l = 3.5
