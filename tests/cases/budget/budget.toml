# ============================================================================
# budget.toml    allocation of the budget tests' run folder
# ============================================================================
# The planned total is 104 core-minutes, 4 above the limit, so that the
# pending case must list it.

[bench.probe]
runs    = 2
rows    = 2001
minutes = 20

[bench.idle]
runs    = 1
rows    = 2001
minutes = 10

[fault.hysteresis_ratio]
runs    = 1
minutes = 10

[fault.eq11_factor]
runs    = 12
minutes = 2

[clean.eq11_factor]
runs    = 12
minutes = 2

[reserved.offset]
runs    = 720
minutes = 60
