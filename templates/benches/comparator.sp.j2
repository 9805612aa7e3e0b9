{#- ==========================================================================
    comparator.sp.j2    hysteresis, delay and currents of the comparator
    ========================================================================== -#}
* comparator    hysteresis, delay and currents of adsm_comparator
*
* A slow triangle finds the two trip points. Ramps through each trip point
* at the loop's slope find the delay that the loop sees, and steps to each
* trip point plus 10, 30, 100 and 300 mV find the delay against overdrive.
* The waveforms go to tri.txt, ramp_rise.txt, ramp_fall.txt and stepNN.txt,
* and IB and C1 to loop.txt, from which nilwatt.analysis.comparator takes H,
* tau, the quarter period and the currents. The inputs sit at VDD less the
* design's input common-mode offset.

.include ../cells/adsm_comparator.spice

.param vdd=0.45
.param ibias={{ design.point.ib_na }}n c1={{ design.point.c1_pf }}p cm_offset={{ design.comparator.input_cm_offset_v }}
.param triangle=1 stepped=0 ramped=0
.param low=0 high=0 preset=0 start=0 direction=1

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
* The triangle spans 60 mV each way, so that a mismatch sample's offset
* keeps both trip points inside it, and runs at 2.5 mV/ms, slow enough that
* a 100 us delay shifts a trip point by 0.25 mV. The step segment rises at
* 200 us and falls at 600 us.
*
* The loop ramp starts at preset, where the operating point has a single
* state, moves to start at 1 us and holds there until 200 us. It then runs
* for 500 us at 2 IB/C1, the slope of the integrator outputs' difference in
* the loop.

VTRI  tri  0   pwl(0 -60m 1m -60m 49m 60m 97m -60m)
VSTEP step 0   pwl(0 0 200u 0 200.1u 1 600u 1 600.1u 0 1m 0)
VRAMP ramp 0   pwl(0 {preset} 1u {preset} 1.1u {start} 200u {start} 700u {start+direction*2*ibias/c1*500u})
BVID  vid  0   v={triangle}*v(tri)+{stepped}*({low}+({high}-{low})*v(step))+{ramped}*v(ramp)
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

* IB and C1 of the loop
echo "ib_na = {{ design.point.ib_na }}" > loop.txt
echo "c1_pf = {{ design.point.c1_pf }}" >> loop.txt

* trip points
tran 20u 97m 0 20u
wrdata tri.txt v(vid) v(outp) v(outn) v(vdd) i(vdd) i(vwp) i(vwn)
meas tran trip_rise find v(vid) when v(outp)=v(half) rise=1
meas tran trip_fall find v(vid) when v(outp)=v(half) fall=1
set rise_v = $&trip_rise
set fall_v = $&trip_fall

* servo and load nodes where the triangle leaves its hold
meas tran v_ga_v find v(xdut.ga) at=1m
meas tran v_gb_v find v(xdut.gb) at=1m
meas tran v_na_v find v(xdut.na) at=1m
meas tran v_pa_v find v(xdut.pa) at=1m
meas tran v_da_v find v(xdut.da) at=1m
meas tran v_db_v find v(xdut.db) at=1m
meas tran v_ib_v find v(ib) at=1m

* Ramp up from 20 mV below the rising trip point, after an operating point
* 10 mV below the falling one, and mirror that for the ramp down. A start
* inside the hysteresis window would leave the operating point a choice of
* states.
alterparam triangle = 0
alterparam ramped = 1
let ramp_preset = $fall_v - 0.01
let ramp_start = $rise_v - 0.02
alterparam preset = $&ramp_preset
alterparam start = $&ramp_start
alterparam direction = 1
reset
tran 1u 700u 0 2u
wrdata ramp_rise.txt v(vid) v(outp) v(outn) v(vdd) i(vdd) i(vwp) i(vwn)

let ramp_preset = $rise_v + 0.01
let ramp_start = $fall_v + 0.02
alterparam preset = $&ramp_preset
alterparam start = $&ramp_start
alterparam direction = -1
reset
tran 1u 700u 0 2u
wrdata ramp_fall.txt v(vid) v(outp) v(outn) v(vdd) i(vdd) i(vwp) i(vwn)

* steps past each trip point
alterparam ramped = 0
alterparam stepped = 1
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
