{#- ==========================================================================
    linearity.sp.j2    HD3 of the transconductor connection against m
    ========================================================================== -#}
* linearity    differential output current of the integrator's connection
*
* A study deck only, with ideal sources. It never enters a signed-off block.
* Each side of the transconductor is a tailed device M1, a tail-less device
* M3 of the same size and a tail-less device M2 of ratio {{ ratio }} to them,
* all pfet_01v8_lvt with the input on their wells and the sources on S. The
* tail of M1 is a servo: two replicas of M1, one on each input, hold the sum
* of their currents at 2 I1 through the common gate G1, so that M1A and M1B
* share a fixed total without a tail device's headroom. M2 and M3 sit on a
* fixed gate G2 at G1's value for zero input. The outputs are held at VCM.

{{ header }}

.param vdd={{ vdd }} cmi={{ input_cm }} vcmo={{ output_cm }} i1={{ i1 }} vid=0
.param gbase=0.2 g2=0.2

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

VDD   vdd   0     {vdd}
VS    s     0     {vdd}
VID   vidn  0     {vid}
BINP  inp   0     v={cmi}+v(vidn)/2
BINN  inn   0     v={cmi}-v(vidn)/2
VOA   oa    0     {vcmo}
VOB   ob    0     {vcmo}

* ----------------------------------------------------------------------------
* Tailed devices and their servo
* ----------------------------------------------------------------------------
* IREF draws 2 I1 from the replicas' drain node, VRS carries what is left,
* and HG1 moves G1 by 10 V per nA of it.

XM1A  oa    g1    s     inp   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ length }}
XM1B  ob    g1    s     inn   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ length }}
XR1A  rs    g1    s     inp   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ length }}
XR1B  rs    g1    s     inn   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ length }}
VRS   rs    0     {vcmo}
IREF  rs    0     {2*i1}
VGB   gb    0     {gbase}
HG1   g1    gb    VRS   1e10

* ----------------------------------------------------------------------------
* Tail-less devices
* ----------------------------------------------------------------------------

VG2   g2n   0     {g2}
XM3A  oa    g2n   s     inp   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ length }}
XM3B  ob    g2n   s     inn   sky130_fd_pr__pfet_01v8_lvt w={{ width }} l={{ length }}
{% if ratio > 0 %}
XM2A  oa    g2n   s     inp   sky130_fd_pr__pfet_01v8_lvt w={{ "%.6g" | format(width * ratio) }} l={{ length }}
XM2B  ob    g2n   s     inn   sky130_fd_pr__pfet_01v8_lvt w={{ "%.6g" | format(width * ratio) }} l={{ length }}
{% endif %}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set wr_singlescale

* G1 at zero input, which G2 then takes
op
let zero = v(g1)
alterparam g2 = $&zero
reset

dc VID {{ -1.05 * amplitude }} {{ 1.05 * amplitude }} {{ amplitude / 200 }}
wrdata sweep.txt i(VOA) i(VOB)
print zero
.endc
.end
