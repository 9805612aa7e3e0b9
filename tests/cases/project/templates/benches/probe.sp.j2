* probe    resistance of probe_resistor from a supply at vdd
.include ../cells/probe_resistor.spice

.param vdd=0.45
vsupply top 0 {vdd}
xdut top 0 probe_resistor

.control
op
let i_ua   = -i(vsupply)*1e6
let r_kohm = v(top)/(-i(vsupply))/1e3
print i_ua r_kohm
print r_kohm > resistance.txt
rusage totalcputime
.endc
.end
