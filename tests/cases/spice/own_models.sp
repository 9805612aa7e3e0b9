* own_models    a bench that loads models itself
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vsupply top 0 0.45
rload top 0 1k
.control
op
.endc
.end
