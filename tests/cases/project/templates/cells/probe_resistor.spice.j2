* probe_resistor    one high-sheet poly resistor for the runner tests
.subckt probe_resistor a b
xr1 a b 0 sky130_fd_pr__res_high_po w={{ design.resistor.w }} l={{ design.resistor.l }}
.ends probe_resistor
