* undefined    a cell that asks the design for a value it lacks
.subckt undefined a b
xr1 a b 0 sky130_fd_pr__res_high_po w={{ design.resistor.w }} l={{ design.resistor.length }}
.ends undefined
