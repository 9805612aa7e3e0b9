{#- ==========================================================================
    comparator_h.sp.j2    hysteresis and well currents from one triangle
    ========================================================================== -#}
* comparator_h    hysteresis and well currents of adsm_comparator
*
* This deck runs the slow triangle of the comparator bench on its own, for
* the rows that run it many times over, on mismatch samples and across the
* input common-mode window. It measures both trip points itself and prints
* H, the offset of the loop and the mean current into each input over the
* triangle. The inputs sit at VDD less cm_offset, the design's input
* common-mode offset unless a row sets it.

.include ../cells/adsm_comparator.spice

.param vdd=0.45
.param ibias={{ design.point.ib_na }}n cm_offset={{ design.comparator.input_cm_offset_v }}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD   vdd  0   {vdd}
VIBS  vib  0   {vdd}
IIB   vib  ib  {ibias}
VHALF half 0   {vdd/2}
VCM   cm   0   {vdd-cm_offset}

* ----------------------------------------------------------------------------
* Differential input
* ----------------------------------------------------------------------------
* The triangle of the comparator bench, held at -60 mV for 1 ms, up to
* 60 mV at 49 ms and back down at 97 ms, at 2.5 mV/ms.

VTRI  vid  0   pwl(0 -60m 1m -60m 49m 60m 97m -60m)
BINP  inpd 0   v=v(cm)+v(vid)/2
BINN  innd 0   v=v(cm)-v(vid)/2
VWP   inpd inp 0
VWN   innd inn 0

XDUT vdd 0 inp inn ib outp outn adsm_comparator

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The same ps2nw diode on each bulk-driven input as in the comparator bench,
* which gives the reasons. Its two capacitance multipliers are zero, so that
* it adds no second copy of the well capacitance that extraction gives.

{% include "design/cells/adsm_comparator.wells.spice" %}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 0
{% set comparator = cell("adsm_comparator") %}
{#- pfet bulks that are ports other than the supply #}
{% set pins = comparator.devices | selectattr("kind", "eq", "pfet") | map(attribute="bulk")
              | select("in", comparator.ports) | reject("eq", "VDD") | unique | list %}
{% for pin in pins %}
DWELL{{ pin }} 0 {{ pin | lower }} sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area_{{ pin }}} pj={well_perimeter_{{ pin }}}
{% endfor %}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 20u 97m 0 20u

* trip points
meas tran trip_rise find v(vid) when v(outp)=v(half) rise=1 from=1m to=49m
meas tran trip_fall find v(vid) when v(outp)=v(half) fall=1 from=49m to=97m

* Measure the last crossing of each ramp too. OUTP that switches more than
* once on a ramp has no single trip point, so the deck then prints an error
* line, which voids the run, in place of the figures.
meas tran last_rise find v(vid) when v(outp)=v(half) rise=last from=1m to=49m
meas tran last_fall find v(vid) when v(outp)=v(half) fall=last from=49m to=97m

* well currents after the hold
meas tran well_inp avg i(vwp) from=1m to=97m
meas tran well_inn avg i(vwn) from=1m to=97m

* figures
if (last_rise ne trip_rise) or (last_fall ne trip_fall)
  echo "Error: OUTP switches more than once on a ramp of the triangle"
else
  let h_mv          = (trip_rise - trip_fall) * 500
  let vos_mv        = (trip_rise + trip_fall) * 500
  let i_well_inp_pa = well_inp * 1e12
  let i_well_inn_pa = well_inn * 1e12
  print h_mv vos_mv i_well_inp_pa i_well_inn_pa
end

rusage totalcputime
.endc
