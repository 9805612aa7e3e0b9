* own_temp    a bench that sets its own temperature
.temp 85
vsupply top 0 0.45
rload top 0 1k
.control
op
.endc
.end
