{#- ==========================================================================
    integrator_loop.sp.j2    integrator with free outputs where the loop puts them
    ========================================================================== -#}
{% set point = design.integrator %}
* integrator_loop    DC gain and output level of adsm_integrator in the loop
*
* The outputs are free on C1, the kit's MIM capacitor, and carry the DAC's
* currents as the chosen DAC form applies them. A pfet source of IB feeds
* each output and is never switched, and a sink of 2 IB is steered to one
* output or the other, so each output carries IB in and on average IB out.
* The DAC is ideal here, and the DAC cell's own bench judges its output
* resistance and leakage.
*
* In the loop the comparator holds the differential output near zero, so a
* slow sweep of the differential input finds the input that puts it there,
* and the gain and level are read at that input. A transient with the sink
* steered by a square wave at the centre frequency then gives the level in
* each of the DAC's two states.

.include ../cells/adsm_integrator.spice

.param vdd=0.45
.param ibias={{ design.point.ib_na }}n
.param in_offset={{ point.input_cm_offset_v }} side={{ point.c1_side_um }}
.param half={{ 0.5 / point.loop_centre_hz }}

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------

VDD   vdd  0   {vdd}
VIBS  vib  0   {vdd}
IIB   vib  ib  {ibias}
VCM   cm   0   {vdd-in_offset}
VID   vid  0   0
BINP  inpd 0   v=v(cm)+v(vid)/2
BINN  innd 0   v=v(cm)-v(vid)/2
VWP   inpd inp 0
VWN   innd inn 0

XDUT vdd 0 inp inn ib outp outn adsm_integrator

* ----------------------------------------------------------------------------
* C1 and the DAC's currents
* ----------------------------------------------------------------------------
* Each sink is IB from the start, the average of its two states, and the
* sweeps and the transient's first operating point see that. From 10 us on,
* two square waves add and take IB in turn, so that the whole 2 IB is on
* OUTP in the first half of each period and on OUTN in the second.

XC1P  outp 0    sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC1N  outn 0    sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
IDACP vdd  outp {ibias}
IDACN vdd  outn {ibias}
ISTP  outp 0    {ibias}
ISTN  outn 0    {ibias}
IUPP  outp 0    pulse(0 {ibias}  10u        10u 10u {half-10u} {2*half})
IDNP  outp 0    pulse(0 {-ibias} {10u+half} 10u 10u {half-10u} {2*half})
IUPN  outn 0    pulse(0 {-ibias} 10u        10u 10u {half-10u} {2*half})
IDNN  outn 0    pulse(0 {ibias}  {10u+half} 10u 10u {half-10u} {2*half})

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

* Sweep far enough to reach the zero of the differential output under
* mismatch, in steps that keep the derivative a central difference.
dc vid -{{ point.loop_sweep_mv }}m {{ point.loop_sweep_mv }}m 0.25m
let vod = v(outp) - v(outn)
let level = v(vdd) - (v(outp) + v(outn)) / 2
let slope = deriv(vod)
meas dc null find v(vid) when vod=0
meas dc gain_at_null find slope at=null
meas dc level_at_null find level at=null
set null = $&null
set gain_at_null = $&gain_at_null
set level_at_null = $&level_at_null

* Three periods of the steered sink at the null input, the last one read.
* Keep the DAC's edges and the time step at 10 us: a 1 us edge on the
* extracted netlist takes the run from seconds to over a minute, and the
* level of each state moves by under a microvolt.
alter vid dc = $null
tran 10u {{ 10e-6 + 3 / point.loop_centre_hz }} 0 10u
let vcm = (v(outp) + v(outn)) / 2
meas tran cm_sink_p avg vcm from={{ 10e-6 + 2 / point.loop_centre_hz }} to={{ 10e-6 + 2.5 / point.loop_centre_hz }}
meas tran cm_sink_n avg vcm from={{ 10e-6 + 2.5 / point.loop_centre_hz }} to={{ 10e-6 + 3 / point.loop_centre_hz }}

let gain_loop    = $gain_at_null
let level_v      = $level_at_null
let vos_loop_mv  = $null * 1e3
let level_step_mv = (cm_sink_p - cm_sink_n) * 1e3
print gain_loop level_v vos_loop_mv level_step_mv

rusage totalcputime
.endc
