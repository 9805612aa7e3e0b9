{#- ==========================================================================
    integrator_point.sp.j2    integrator operating point and common-mode loop
    ========================================================================== -#}
* integrator_point    operating point and common-mode loop gain of adsm_integrator
*
* A second simulation for nilwatt compare, set up as the common-mode bench
* sets the cell, with free outputs on C1 and zero differential input. The
* sense devices' wells are cut from the outputs onto SP and SN, which a
* 1 TH inductor ties back for the operating point, and a 1 TF capacitor
* drives with the test signal for the loop gain.

{{ header }}

.param vdd={{ vdd }} ibias={{ ib }} in_offset={{ in_offset }} side={{ side }}

{{ netlist }}

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------

VDD   vdd  0   {vdd}
VIBS  vib  0   {vdd}
IIB   vib  ib  {ibias}
VCM   cm   0   {vdd-in_offset}
VWP   cm   inp 0
VWN   cm   inn 0

XDUT vdd 0 inp inn ib outp outn sp sn {{ cell }}

XC1P  outp 0    sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XC1N  outn 0    sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------

LBP   outp sp   1e12
LBN   outn sn   1e12
CBP   sp   test 1e12
CBN   sn   test 1e12
VTEST test 0    dc 0 ac 1

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The sense wells' diodes stay on the outputs, where the cell puts them. At
* a few pA they move neither the operating point nor the loop.

.include {{ diode_model }}
{% include "design/cells/adsm_integrator.wells.spice" %}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0
{% for pin in wells %}
DWELL{{ pin }} 0 {{ pin | lower }} sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area_{{ pin }}} pj={well_perimeter_{{ pin }}}
{% endfor %}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
op
let tailed = {{ tailed }}
let others = {{ others }}
let m_share = tailed / (tailed + others)
let vds_mv = abs({{ vds }}) * 1e3
print m_share vds_mv

* The loop gain is the common mode that returns over the one driven in.
ac dec 20 0.01 1e5
let loop = -(v(outp) + v(outn)) / (2 * v(sp))
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=unity_hz
let margin_deg = 180 + phase_deg
print unity_hz margin_deg

rusage totalcputime
.endc
