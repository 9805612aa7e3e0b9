# ============================================================================
# adsm.toml    comparator bench and rows of a test tree
# ============================================================================

include = "signoff/adsm.limits.toml"

[[cell]]
name  = "adsm_comparator"
ports = "VDD VSS INP INN IB OUTP OUTN"

[[bench]]
name    = "comparator"
deck    = "benches/comparator.sp"
post    = "PYTHONPATH=src python3 -m nilwatt.analysis.comparator"
minutes = 10

[[spec]]
name   = "comparator_hysteresis"
figure = "comparator.h_mv"
min    = 5
max    = 15
unit   = "mV"

[[spec]]
name   = "comparator_delay"
figure = "comparator.tau10_us"
max    = 100
unit   = "us"

[[spec]]
name    = "comparator_current_nominal"
figure  = "comparator.i_supply_na"
max     = 55
unit    = "nA"
corners = ["tt"]
reason  = "written at tt"

[[spec]]
name   = "comparator_current"
figure = "comparator.i_supply_na"
max    = 150
unit   = "nA"

[[spec]]
name    = "comparator_hysteresis_mismatch"
figure  = "comparator.h_mv"
min     = 5
max     = 15
unit    = "mV"
samples = 2
stretch = true
