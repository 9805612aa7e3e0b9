{#- ==========================================================================
    integrator.sp.j2    Gm, output resistance, offset and wells of the integrator
    ========================================================================== -#}
{% set point = design.integrator %}
* integrator    Gm, DC gain, offset and well currents of adsm_integrator
*
* The outputs are held at the common-mode target, output_cm_offset below
* VDD, so that the transconductor drives a known load. A differential input
* sweep just past the design's amplitude gives Gm at zero and at plus and
* minus that amplitude, the input offset and the well currents, and a
* differential output sweep at zero input gives the differential output
* resistance. The inputs sit at VDD less the design's input common-mode
* offset.

.include ../cells/adsm_integrator.spice

.param vdd=0.45
.param ibias={{ design.point.ib_na }}n amplitude={{ point.amplitude_mv }}m
.param in_offset={{ point.input_cm_offset_v }} out_offset={{ point.output_cm_offset_v }}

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

* ----------------------------------------------------------------------------
* Held outputs
* ----------------------------------------------------------------------------
* Each output current is the current that its source takes from the cell,
* so that the output current of side P is -i(VHP).

VOC   oc    0    {vdd-out_offset}
VOD   od    0    0
BOUTP outpd 0    v=v(oc)+v(od)/2
BOUTN outnd 0    v=v(oc)-v(od)/2
VHP   outpd outp 0
VHN   outnd outn 0

XDUT vdd 0 inp inn ib outp outn adsm_integrator

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The kit's n-well diode stands for each well that the layout step measured
* on a pin, the inputs and the sense devices' wells on the outputs, at
* schematic and extracted runs alike. Its two capacitance multipliers are
* zero, so that it adds no second copy of the well capacitance that
* extraction gives. Area and pj go in um2 and um.

{% include "design/cells/adsm_integrator.wells.spice" %}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0
{% set integrator = cell("adsm_integrator") %}
{#- pfet bulks that are ports other than the supply #}
{% set pins = integrator.devices | selectattr("kind", "eq", "pfet") | map(attribute="bulk")
              | select("in", integrator.ports) | reject("eq", "VDD") | unique | list %}
{% for pin in pins %}
DWELL{{ pin }} 0 {{ pin | lower }} sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area_{{ pin }}} pj={well_perimeter_{{ pin }}}
{% endfor %}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
let a = {{ point.amplitude_mv }}e-3

* Sweep the input from A + 10 mV down to its negative in steps of 2.5 mV,
* which keeps each derivative a central difference of known points and the
* extracted runs short.
let sweep_end = a + 10m
dc vid $&sweep_end -$&sweep_end -2.5m
let id = i(vhn) - i(vhp)
let gm = deriv(id)
meas dc gm_zero find gm at=0
meas dc gm_pos find gm at=$&a
meas dc gm_neg find gm at=-$&a
meas dc offset find v(vid) when id=0
meas dc well_inp_pos find i(vwp) at=$&a
meas dc well_inp_neg find i(vwp) at=-$&a
meas dc well_inn_pos find i(vwn) at=$&a
meas dc well_inn_neg find i(vwn) at=-$&a

* keep the figures, since the next sweep starts a new plot
set gm_zero      = $&gm_zero
set gm_pos       = $&gm_pos
set gm_neg       = $&gm_neg
set offset       = $&offset
set well_inp_pos = $&well_inp_pos
set well_inp_neg = $&well_inp_neg
set well_inn_pos = $&well_inn_pos
set well_inn_neg = $&well_inn_neg

* output sweep at zero input
dc vod -10m 10m 2.5m
let id = i(vhn) - i(vhp)
let go = deriv(id)
meas dc go_zero find go at=0
set go_zero = $&go_zero

* figures
let gm_ns              = $gm_zero * 1e9
let gm_drop_pos_pct    = 100 * ($gm_pos / $gm_zero - 1)
let gm_drop_neg_pct    = 100 * ($gm_neg / $gm_zero - 1)
let ro_mohm            = -1e-6 / $go_zero
let gain               = -$gm_zero / $go_zero
let vos_mv             = $offset * 1e3
let i_well_inp_pos_pa  = $well_inp_pos * 1e12
let i_well_inp_neg_pa  = $well_inp_neg * 1e12
let i_well_inn_pos_pa  = $well_inn_pos * 1e12
let i_well_inn_neg_pa  = $well_inn_neg * 1e12
print gm_ns gm_drop_pos_pct gm_drop_neg_pct ro_mohm gain vos_mv
print i_well_inp_pos_pa i_well_inp_neg_pa i_well_inn_pos_pa i_well_inn_neg_pa

rusage totalcputime
.endc
