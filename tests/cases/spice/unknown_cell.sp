* unknown_cell    instance of a subcircuit that nothing defines
vsupply top 0 0.45
xdut top 0 no_such_cell

.control
op
print v(top)
.endc
.end
