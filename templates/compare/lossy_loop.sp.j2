* lossy_loop    behavioural ADSM loop for the equation checks
*
* Ideal transconductance, Ro and C1 on each output, a DAC that sinks IB from
* one output and sources it into the other, and a comparator with hysteresis
* H on the differential voltage and a delay tau. A test bench only: it
* checks the reference paper's eqs. 7, 9, 10 and 11, and never enters a
* signed-off block.

.param ib={{ ib }} c1={{ c1 }} ro={{ ro }} hys={{ hys }} u={{ u }}

* ----------------------------------------------------------------------------
* Transconductor, integrator and DAC
* ----------------------------------------------------------------------------

GIN1  0     o1      value={u*ib}
GIN2  0     o2      value={-u*ib}
RO1   o1    0       {ro}
RO2   o2    0       {ro}
C1A   o1    0       {c1}
C1B   o2    0       {c1}
GDAC1 o1    0       value={ib*(2*v(out)-1)}
GDAC2 o2    0       value={-ib*(2*v(out)-1)}

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* The switch closes once o1 - o2 rises above H and opens once it falls
* below -H. The decision reaches the DAC as a digital event delayed by tau.

VREF  ref   0       1
RPULL ref   open    1e6
SDEC  open  0       o1 o2 decide
AOPEN [open]  [opened] sense
ADEL  opened  delayed  late
AOUT  [delayed] [out]  drive
.model decide sw(vt=0 vh={hys} ron=1 roff=1e12)
.model sense  adc_bridge(in_low=0.5 in_high=0.5)
.model late   d_inverter(rise_delay={{ delay }} fall_delay={{ delay }})
.model drive  dac_bridge(out_low=0 out_high=1 t_rise={{ edge }} t_fall={{ edge }})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Start from rest without an operating point, which the loop has none of,
* and time every edge of the whole periods from the second rising edge on.

.control
tran {{ step }} {{ stop }} 0 {{ step }} uic
{% for edge in range(2, periods + 3) %}
meas tran rise_{{ edge }} when v(out)=0.5 rise={{ edge }}
{% endfor %}
{% for edge in range(2, periods + 4) %}
meas tran fall_{{ edge }} when v(out)=0.5 fall={{ edge }}
{% endfor %}
rusage totalcputime
.endc
.end
