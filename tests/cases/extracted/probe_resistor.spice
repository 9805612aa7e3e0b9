* probe_resistor    stand-in for an extracted netlist, twice the drawn length
.subckt probe_resistor a b
xr1 a b 0 sky130_fd_pr__res_high_po w=0.35 l=7
.ends probe_resistor
