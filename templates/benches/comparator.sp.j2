{#- ==========================================================================
    comparator.sp.j2    hysteresis, delay and currents of the comparator
    ========================================================================== -#}
* comparator    hysteresis, delay and currents of adsm_comparator
*
* A slow triangle finds the two trip points, and steps to each trip point
* plus 10, 30, 100 and 300 mV find the delay. The waveforms go to tri.txt and
* stepNN.txt, from which nilwatt.analysis.comparator takes H, tau and the
* currents. The inputs sit at VDD less the design's input common-mode offset.

.include ../cells/adsm_comparator.spice

.param vdd=0.45
.param ibias={{ design.point.ib_na }}n cm_offset={{ design.comparator.input_cm_offset_v }}
.param ramp=1 low=0 high=0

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
* The ramp spans 60 mV each way, so that a mismatch sample's offset keeps
* both trip points inside it, and runs at 2.5 mV/ms, slow enough that a
* 100 us delay shifts a trip point by 0.25 mV. The step segment rises at
* 200 us and falls at 600 us.

VTRI  tri  0   pwl(0 -60m 1m -60m 49m 60m 97m -60m)
VSTEP step 0   pwl(0 0 200u 0 200.1u 1 600u 1 600.1u 0 1m 0)
BVID  vid  0   v={ramp}*v(tri)+(1-{ramp})*({low}+({high}-{low})*v(step))
BINP  inpd 0   v=v(cm)+v(vid)/2
BINN  innd 0   v=v(cm)-v(vid)/2
VWP   inpd inp 0
VWN   innd inn 0

XDUT vdd 0 inp inn ib outp outn adsm_comparator

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* Each bulk-driven input is an n-well on the p substrate, whose junction
* leaks into the pin. Neither netlist holds that junction, so the kit's ps2nw
* diode stands for each well that the layout step measured, at schematic and
* extracted runs alike. The wells come from the committed view beside the
* cell's device table, and signoff/adsm.toml includes the diode's model.
* Area and pj go in um2 and um, since ngspice scales only a diode's W and L
* and the kit gives the diode's densities per um2 and per um.
*
* The kit sets the diode's two capacitance multipliers only in its ngspice
* corners, which signoff does not load. Set them to zero, so that the diode
* adds no second copy of the well capacitance that extraction gives. The
* multipliers scale no current, and sources hold both pins.
*
* ngspice puts its gmin of 1e-12 S across each junction, which adds 0.35 to
* 0.5 pA to each pin's current at the inputs' common mode.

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
* Runs
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* trip points
tran 20u 97m 0 20u
wrdata tri.txt v(vid) v(outp) v(outn) v(vdd) i(vdd) i(vwp) i(vwn)
meas tran trip_rise find v(vid) when v(outp)=v(half) rise=1
meas tran trip_fall find v(vid) when v(outp)=v(half) fall=1
set rise_v = $&trip_rise
set fall_v = $&trip_fall

* steps past each trip point
alterparam ramp = 0
foreach overdrive 10 30 100 300
  let step_low = $fall_v - $overdrive/1000
  let step_high = $rise_v + $overdrive/1000
  alterparam low = $&step_low
  alterparam high = $&step_high
  reset
  tran 1u 1m 0 2u
  wrdata step{$overdrive}.txt v(vid) v(outp) v(outn) v(vdd) i(vdd) i(vwp) i(vwn)
end

rusage totalcputime
.endc
