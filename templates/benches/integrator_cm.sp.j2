{#- ==========================================================================
    integrator_cm.sp.j2    common-mode feedback and supply current of the integrator
    ========================================================================== -#}
{% set point = design.integrator %}
* integrator_cm    common-mode feedback and supply current of adsm_integrator
*
* Each output is free and loaded by C1, the kit's MIM capacitor of the
* planned size, with zero differential input. The operating point gives the
* outputs' common mode below VDD and the supply current. A common-mode
* current step of step_na into both outputs at 1 ms then shows how the
* feedback settles. The inputs sit at VDD less the design's input
* common-mode offset.

.include ../cells/adsm_integrator.spice

.param vdd=0.45
.param ibias={{ design.point.ib_na }}n step_na={{ point.cm_step_na }}
.param in_offset={{ point.input_cm_offset_v }} side={{ point.c1_side_um }}

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------

VDD   vdd  0   {vdd}
VIBS  vib  0   {vdd}
IIB   vib  ib  {ibias}
VCM   cm   0   {vdd-in_offset}
VWP   cm   inp 0
VWN   cm   inn 0

XDUT vdd 0 inp inn ib outp outn adsm_integrator

* ----------------------------------------------------------------------------
* C1 and the common-mode step
* ----------------------------------------------------------------------------
* Both plates of C1 face the substrate alike in the modulator, so the bottom
* plate goes to the output and the top plate to ground here.

XC1P  outp 0    sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC1N  outn 0    sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
ISTP  0    outp pwl(0 0 1m 0 1.001m {step_na*1n})
ISTN  0    outn pwl(0 0 1m 0 1.001m {step_na*1n})

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The same diodes as in the integrator bench, which gives the reasons.

{% include "design/cells/adsm_integrator.wells.spice" %}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0
{% set integrator = cell("adsm_integrator") %}
{% set pins = integrator.devices | selectattr("kind", "eq", "pfet") | map(attribute="bulk")
              | select("in", integrator.ports) | reject("eq", "VDD") | unique | list %}
{% for pin in pins %}
DWELL{{ pin }} 0 {{ pin | lower }} sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area_{{ pin }}} pj={well_perimeter_{{ pin }}}
{% endfor %}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
op
let cm_offset_v = v(vdd) - (v(outp) + v(outn)) / 2
let i_supply_na = -i(vdd) * 1e9
set cm_offset_v = "$&cm_offset_v"
set i_supply_na = "$&i_supply_na"

* Settling is the last time that the common mode lies further than 2 % of
* its step from its final value, which the run reaches long before its end.
tran 10u 12m 0 10u
let vcm = (v(outp) + v(outn)) / 2
meas tran vcm_before find vcm at=0.99m
meas tran vcm_after  find vcm at=12m
meas tran vcm_peak   max  vcm from=1m to=12m
let change = vcm_after - vcm_before
let error  = abs(vcm - vcm_after) / abs(change)
meas tran settled when error=0.02 cross=last

let cm_offset_v      = $cm_offset_v
let i_supply_na      = $i_supply_na
let cm_step_mv       = change * 1e3
let cm_overshoot_pct = 100 * (vcm_peak - vcm_after) / change
let cm_settling_ms   = (settled - 1m) * 1e3
print cm_offset_v i_supply_na cm_step_mv cm_overshoot_pct cm_settling_ms

rusage totalcputime
.endc
