# ============================================================================
# layout_testcell.toml    device list of the layout library's test cell
# ============================================================================

# An nfet mirror with end dummies, a bulk-driven pfet in its own well inside
# a p+ ring, a pfet on a shared VDD well and an inverter of L = 1 um.

cell   = "layout_testcell"
supply = "VDD"
ground = "VSS"
ports  = ["IREF", "IOUT", "X", "BIAS", "SRC", "WELL", "OUT2", "IN", "OUT", "VDD", "VSS"]
rows   = [["MN1", "MN2", "MN3"], ["MP1", "MP2", "MP3"]]

[[device]]
name    = "MN1"
kind    = "nfet"
w       = 1
l       = 1
nf      = 2
dummies = 1
d       = "IREF"
g       = "IREF"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MN2"
kind    = "nfet"
w       = 1
l       = 1
nf      = 2
dummies = 1
d       = "IOUT"
g       = "IREF"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MN3"
kind    = "nfet"
w       = 1
l       = 1
nf      = 1
d       = "OUT"
g       = "IN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MP1"
kind    = "pfet"
w       = 1
l       = 1
nf      = 4
dummies = 1
d       = "X"
g       = "BIAS"
s       = "SRC"
b       = "WELL"
well    = "bulk"
ring    = true

[[device]]
name    = "MP2"
kind    = "pfet"
w       = 1
l       = 1
nf      = 2
d       = "OUT2"
g       = "BIAS"
s       = "VDD"
b       = "VDD"
well    = "vdd"

[[device]]
name    = "MP3"
kind    = "pfet"
w       = 1
l       = 1
nf      = 1
d       = "OUT"
g       = "IN"
s       = "VDD"
b       = "VDD"
well    = "vdd"
