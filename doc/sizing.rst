.. ===========================================================================
.. sizing.rst    nilwatt size, its models and its window table
.. ===========================================================================

Comparator sizing
=================

1. Design
---------

``nilwatt size`` sizes the comparator's negative-resistance load, M22 and
M23, from two targets at tt in ``[comparator.targets]`` of the design point:
the hysteresis H and the spread of H that the load's mismatch causes. Every
other size of the comparator is set by hand for the range of bias over the
corners. The command reads the device table of the cell, the sizes and bias
of the design point, the corners of the limits file and the characterised
device tables, and it runs no simulation.

It writes the finger counts of M22 and M23 back into ``[comparator.sizes]``,
then prints its predictions beside the figures of the last signoff run and
the bias window of every device at ss_cold_low and ff_hot_high. With
``--check`` it writes nothing and exits with 1 where the design point holds
another load than the targets give. A missing device table, a missing
design entry or a device table whose nets differ from the topology below
stops the command with exit status 2.

2. Operating point
------------------

The models take the cell at zero input, side B mirroring side A, and solve
its nodes from the gm/ID and body tables in this order.

1. The IB node is the |VGS| at which MIB, a diode, carries IB.
2. MK copies IB by its W/L over that of MIB. In regulation the servo holds
   M16 at the current of MK divided by (M19/M17)(M21/M20), each a ratio of
   W/L, and M15 and MU carry that current times their W/L over that of M16.
3. GA is VDD less the |VGS| at which M16, its well at VDD less
   ``input_cm_offset_v``, carries its current. Where even a |VGS| of zero
   gives more, GA is clamped at VDD, and where a |VGS| of VDD gives less, GA
   is clamped at ground. Either clamp is a railed servo, and the branch
   currents then follow from what M16 carries at the rail.
4. NA is the |VGS| of the diode M17, PA is VDD less the |VGS| of the diode
   M20, and DA is the voltage at which M22 and M23 together carry the
   current of M15, the balanced point of the load.

A diode node is found by bisection with |VDS| equal to |VGS|. Below the
tables' lowest |VDS| of 50 mV the current is scaled by the weak-inversion
drain factor 1 - exp(-VDS/UT), since the tables are not extrapolated. The
body table holds |VDS| at 0.2 V, so the pair's |VGS| ignores its drain.

3. Models
---------

The pair's k is gmb/ID of M15 from the body table at the solved |VGS| and
the well's forward bias. The boost is in range when GA lies inside the
rails with MK and M21 both in their windows (section 5). Each prediction
is a function of its own in the sizing library.

* H. With the boost in range the pair's currents part as exp(-2 k vid),
  and the load trips where their ratio reaches alpha, the W/L of M23 over
  that of M22. H is then ln(alpha)/(2k). Without the boost H is
  ln(alpha)/k.
* sigma of H. Each of the four load devices has a threshold sigma of
  AV/sqrt(2)/sqrt(W L), with AV the fitted pair figure of nfet_01v8_lvt at
  the corner. Each moves one log ratio of the trip condition by its
  threshold over n UT, with n the slope factor of the load's length, so
  sigma of H is sqrt(2 (s22^2 + s23^2))/(4 k n UT), or over 2k n UT without
  the boost. It covers the load alone, not the pair or the servo.
* Ramp delay. This is a first estimate. DA must swing by n UT ln(alpha)
  while the imbalance current grows as 2 k I s t, with I the current of
  M15 and s the design slope 2 IB/C1, which gives
  t = sqrt(2 C dV/(2 k I s)). C is a quarter of 8.5 fF/um2 times the gate
  area on DA, the share that a gate in weak inversion shows, plus the
  zero-bias junctions of the drains on DA as the template draws them. The
  wiring, the output stage and the regeneration of the load are left out.
* Supply current. Both sides draw the currents of M15, M16, M20 and M21,
  and the side whose output is low draws that of MU. IB and the inverters'
  leakage are left out.

4. Load sizing
--------------

alpha is exp(2 k H) at tt for the target H, or exp(k H) where the boost is
out of range there. The width, length and parts of M22 and M23 stay as the
design point has them. The command takes the fewest M22 fingers whose
sigma of H meets its target, with M23's fingers at alpha times M22's in
W/L, rounded to a whole finger. It rewrites only the ``m22`` and ``m23``
lines of ``[comparator.sizes]``, in place, and keeps every comment and the
column of the field after ``nf``. The targets of the design point are the
values for which the command reproduces the load that the design point
holds. The table model reads H 1.8 times above the extracted cell at tt
(section 6), so its 15 mV target stands for about 8.7 mV in ngspice.

5. Printed tables
-----------------

The first table sets each prediction at tt and ss_cold_low beside the
signoff figure of the same corner. H and the supply current come from the
rows ``comparator_hysteresis`` and ``comparator_current``, and the ngspice
sigma of H is the sample standard deviation of the ``tt sample N`` values of
``comparator_hysteresis_mismatch``. No row judges the ramp delay alone, so
it is read from the comparator bench's post-script log of the run at that
corner, where it prints ``tau_ramp_us``. A missing or garbled report makes
the column say not available with the reason. Where the report records a
netlist other than the one in the tree, a note says that its figures may be
of earlier sizes.

The window table lists each device group with its |VDS|, its window verdict
and its current beside the intended one. A device is in its window when
|VDS| is 4 UT or more, UT being kT/q at the corner, and carries its
intended current when it lies within 10 % of it. The current column takes
every device as saturated, so a device out of its window carries less than
the column says. M18 and the inverters switch rail to rail, and their
drains are not judged. The window table reports misses and sets no exit
status.

6. Present design point
-----------------------

``nilwatt size --check`` on this tree reproduced the load of the design
point, 8 fingers of M22 and 10 of M23 in four parts each, with the boost in
range at tt and k of 7.07 /V. The signoff run beside it is the one of
``make test`` on the same netlist, extracted from the layout. The table
below gives what the command printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - nilwatt size
     - Signoff run
   * - tt
     - H
     - 15.8 mV
     - 8.68 mV
   * - tt
     - sigma of H
     - 1.86 mV
     - 1.84 mV, 20 samples
   * - tt
     - ramp delay
     - 9.48 us
     - 68.6 us
   * - tt
     - supply current
     - 37.5 nA
     - 37.6 nA
   * - ss_cold_low
     - H
     - 29.3 mV
     - 6.67 mV
   * - ss_cold_low
     - sigma of H
     - 4.1 mV
     - 2.56 mV, 20 samples
   * - ss_cold_low
     - ramp delay
     - 11.9 us
     - 85.5 us
   * - ss_cold_low
     - supply current
     - 37.5 nA
     - 32.5 nA

The supply current at tt and the sigma of H at tt agree within 1 %. H reads
1.82 times the extracted figure at tt, because the model takes the trip at
the drawn ratio of M23 to M22 while the latched load, whose low node sits
near ground with M23 in triode, trips at a smaller ratio. At ss_cold_low
the model takes the boost as lost and doubles H, where ngspice finds H
smaller than at tt. The ramp delay is seven times short, because the model
charges DA alone and leaves out the servo's gate node, the wiring and the
load's regeneration. These misses stand in ``signoff/pending``, H under
``nilwatt:compare:hysteresis`` and the rest under
``nilwatt:sizing:comparator_model``.

The run on this tree found the servo out of range at both window corners. At
ss_cold_low GA sits within 4 UT of ground, so MK and M19 leave their
windows and the boost is lost. At ff_hot_high the pair carries more than
the servo's current even at a |VGS| of zero, so GA rails at VDD, M20 and
M21 leave their windows, and every branch but MIB, M21 and MK carries about
twice its intended current.

7. Integrator predictions
-------------------------

After the comparator, ``nilwatt size`` predicts the integrator from the
same device tables and prints each prediction beside the figure of the
signoff run. It sizes nothing in the integrator and writes nothing. The
model takes the cell at zero input with side B mirroring side A. MIB sets
the IB node, G3 is VDD less the |VGS| of the diode M3R, and the source
nodes S and S1 are solved so that M3S and the replicas M1RA and M1RB carry
the copies of IB that MKX and MKY sink. Every other pfet on G3 then carries
the body table's current at its own |VGS| and well bias, the bleed takes
the current of MBR off each drain node, and the common-mode level is the
output voltage at which the two sense devices together carry the current
of one pull-up. The body table holds the well bias from 0.2 V forward to
0.4 V reverse at a |VDS| of 0.2 V. A node whose solution lies past either
end of a table is held at that end and named, and the figures that depend
on it are not to be trusted at that corner.

The printed figures are the following.

* Gm. The sum of gmb/ID times current over M1, M2 and M3 of one side, since
  each loop holds its source node, times the mirror ratio of M5 to M4. It
  is printed beside the target 0.8 IB/A and the row
  ``integrator_gm_nominal``.
* m. The current of M1 over that of M1, M2 and M3 together, against 1/3.
* Branch currents. The transconductor, output branch and bleed of one side
  and the sense current of both sides, with the supply split into the
  integrator's share, judged against 12 to 16 IB, and the common-mode
  feedback's share of sense devices and M10, judged against 4 IB. IB
  itself is left out.
* Common-mode loop. The loop's transconductance is k I_pullup, with k the
  gmb/ID of M7, and its unity-gain frequency is that over 2 pi C1. The
  poles at NC and GP are each the diode's gm, with gmb added for M10,
  over a quarter of 8.5 fF/um2 times the gate area on the node, which
  leaves out the wells on GP and the wiring. The settling time to 2 % is
  that of a single pole, ln 50 over the unity-gain frequency in rad/s.
* Offset sigma. Each matched pair's threshold spread, the fitted pair AV
  over the square root of W L, is referred to the input and added in
  quadrature. The input groups take gm over Gm, as the transconductor term
  of eq. 29 does. The mirrors M4 and M5 and the bleed MBA and MBB take
  (gm/ID) I over Gm, the mirrors twice in variance since each side has a
  pair of its own. The pull-ups are left out.
* In-loop gain. Gm over the conductance of M5 and M6 at the level that the
  model finds, each device's gds being its current times gm/ID over gm/gds
  from the gm/ID table. The pull-up's well sits on its gate, so it is read
  at the |VGS| that carries its current density with the well on its
  source.
* Level sigma. Each device's threshold moves by its sigma from the fitted
  pair AV, on both sides where it has a twin, and the model is solved
  again. A mirror's copy changes by exp(-shift/(n UT)) with n from the
  slope factor table, a pfet on G3 loses the shift from its |VGS|, and a
  twin pair's change counts over the square root of 2. The terms add in
  quadrature.
* Modulator offset budget. At each printed corner, eq. 29 and the
  comparator's offset sigma of the signoff run over the in-loop gain, in
  quadrature, against the 2.5 mV target. The DAC's eq. 28 term waits for
  the DAC's sizes.
* Area. Each part is a row of its fingers and two dummies, gates and drawn
  diffusions as the netlist's junctions give them, inside a ring of the
  layout library's clearance and width. The routing is left out. Where
  ``build/gds/adsm_integrator.gds`` exists its bounding box is printed
  beside the estimate.

The window table at ss_cold_low and ff_hot_high gives each device group's
|VGS|, |VDS| and current. A device is in its window when |VDS| is 4 UT or
more, and a device with a node at an end of a table is not judged.

``nilwatt size --design design/adsm.toml`` on this design point printed
the predictions below at tt. The ngspice figures beside them come from the
signoff run of ``make test`` on the extracted netlist of commit 8bb5da0,
the offset and level sigmas from its twenty fixed-seed samples, and the
figures marked compare deck from the integrator's own deck of
``nilwatt compare`` in the same run. The drawn area is that of the written
GDS.

.. list-table::
   :header-rows: 1

   * - Figure
     - nilwatt size
     - ngspice
   * - Gm
     - 64.9 nS
     - 63.0 nS
   * - m
     - 0.309
     - 0.319, compare deck
   * - common mode below VDD
     - 0.085 V
     - 0.111 V
   * - supply current
     - 47.3 nA
     - 48.0 nA
   * - common-mode unity gain
     - 79.2 Hz
     - 78.7 Hz, compare deck
   * - common-mode phase margin
     - 89.1 degrees
     - 96.5 degrees, compare deck
   * - common-mode settling to 2 %
     - 7.86 ms
     - 5.92 ms
   * - offset sigma
     - 2.04 mV
     - 2.45 mV
   * - in-loop gain
     - 18.7
     - 20.5
   * - level sigma
     - 10.5 mV
     - 9.8 mV
   * - area
     - 24300 um2
     - 75000 um2 drawn

Gm lies 3 % above ngspice and 19 % below the 80 nS that 0.8 IB/A gives at
A of 50 mV, so A at u = 0.4 is 64 mV at tt, inside its 50 to 100 mV. The
model places the common mode 26 mV higher than ngspice, within its factor
of 1.5, and its in-loop gain and level sigma lie within 10 % of the
samples'. At ff_hot_high the model's loops sit at the tables' ends, so it
predicts an in-loop gain of 11.3 where ngspice gives 6.42. The integrator's share of the supply is 8.22 IB, below the 12 to 16
IB that section 7.6 of the architecture allots, since the design reaches
its Gm with a bleed that halves the output branch's current, and the
command marks it out of that range. The common-mode feedback's share is
1.24 IB. At ss_cold_low the table puts G3 within 4 UT of ground, so MK3
and the pfets on G3 but M3R leave their window, and the gate-and-well
diodes of the loops and of GP need more than the table's 0.2 V of forward
bias. At ff_hot_high the loops would hold S and S1 below G3, past the
tables' lowest |VGS| of zero, so the figures printed there overstate the
currents and Gm. The routing, which the area estimate leaves out, takes
more than half of the drawn cell.
