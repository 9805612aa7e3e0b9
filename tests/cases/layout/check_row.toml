# ============================================================================
# check_row.toml    one nfet row for the end dummy check
# ============================================================================

# The pair MA and MB sits in A B B A order right of MX, an active finger,
# and MY, whose own dummies lie farther out. Whether the gates next to the
# outer parts MA1 and MA2 are dummies depends on MA's dummies alone. MY
# drains to VDD only so that the supply reaches a device, which the
# assembler asks.

cell   = "check_row"
supply = "VDD"
ground = "VSS"
ports  = ["IN", "A", "B", "X", "VDD", "VSS"]
rows   = [["MY", "MX", "MA1", "MB1", "MB2", "MA2"]]

[[device]]
name    = "MY"
kind    = "nfet"
w       = 1
l       = 1
nf      = 1
dummies = 1
d       = "VDD"
g       = "IN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MX"
kind    = "nfet"
w       = 1
l       = 1
nf      = 1
d       = "X"
g       = "IN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MA1"
kind    = "nfet"
w       = 1
l       = 1
nf      = 2
dummies = 1
d       = "A"
g       = "IN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MB1"
kind    = "nfet"
w       = 1
l       = 1
nf      = 2
dummies = 1
d       = "B"
g       = "IN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MB2"
kind    = "nfet"
w       = 1
l       = 1
nf      = 2
dummies = 1
d       = "B"
g       = "IN"
s       = "VSS"
b       = "VSS"

[[device]]
name    = "MA2"
kind    = "nfet"
w       = 1
l       = 1
nf      = 2
dummies = 1
d       = "A"
g       = "IN"
s       = "VSS"
b       = "VSS"
