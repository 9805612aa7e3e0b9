* exit_code    a run that ngspice ends with exit code 3
vsupply top 0 0.45
rload top 0 1k

.control
op
let i_ua = -i(vsupply)*1e6
print i_ua
quit 3
.endc
.end
