* resistor    one high-sheet poly resistor across vdd
.param vdd=0.45
vsupply top 0 {vdd}
xr1 top 0 0 sky130_fd_pr__res_high_po w=0.35 l=3.5

.control
op
let r_kohm = v(top)/(-i(vsupply))/1e3
print r_kohm
rusage totalcputime
.endc
.end
