.. ===========================================================================
.. devices.rst    datasheet section of the characterised devices
.. ===========================================================================

Device characterisation
=======================

1. Design
---------

The sizing rests on three devices of the kit, measured by ngspice on the
kit's own models: ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``, which every cell
uses, and the native ``nfet_03v3_nvt``, which the reference block will use.
``nilwatt characterise`` runs each device at the five process corners (tt,
ss, ff, sf and fs) and at -20, 27 and 85 C, and writes the tables of
``data/devices``. Each table file starts with a line that names its
generator and the command that remakes it.

Every device is one finger of 1 um width, as the cells draw them, so the
tables fall in the same model bins as the design. The lvt devices are swept
at L of 0.35, 0.5, 1, 2, 4 and 8 um. The native device exists in the kit's
models only from 0.5 to 0.9 um, and is swept at 0.5, 0.6, 0.75 and 0.9 um.
Voltages are magnitudes, so a pfet's VGS reads as VSG, and the well bias VSB
is positive in reverse for either polarity.

Each corner and temperature is one ngspice run of gate sweeps in 5 mV steps
from -0.6 to 0.6 V, at |VDS| of 0.05, 0.1, 0.2, 0.4 and 0.6 V. A second run
of the same point holds the mismatch pairs. Every run has its own folder and
one thread, and the mismatch runs have fixed seeds.

2. Tables
---------

The files below hold the tables. The gm/ID and body tables keep every fifth
gate point of the sweeps, 25 mV apart, from 0 V for the lvt devices and from
-0.6 V for the native device.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``DEVICE_gm_id.csv``
     - ID/W, gm/ID, gm/gds and gmb/ID against L, VGS and VDS, with the well
       on the source
   * - ``pfet_01v8_lvt_body.csv``
     - ID/W, gm/ID, gmb/gm and gmb/ID of the pfet against L, VGS and VSB
       from 0.2 V forward to 0.4 V reverse, at |VDS| of 0.2 V
   * - ``slope_factor.csv``
     - the subthreshold slope factor n against L, with its second opinions
   * - ``pelgrom.csv``
     - the spread of the threshold and current differences of each pair size
   * - ``pelgrom_fit.csv``
     - the fitted pair AV and AI, and the kit's AV beside them

The lookup module ``nilwatt.devices.lookup`` interpolates these tables
linearly, with L and ID/W on a log scale. It refuses a point outside a table
with an error that names the axis and its span, and never extrapolates. It
also finds the VGS that gives a current density, which is how the sizing
reads a device's bias.

3. Slope factor
---------------

The slope factor is read from the gate sweep at |VDS| of 0.2 V as
1/(UT dln(ID)/dVGS), at the point where it is least. Only points where a
square of the device carries 1 pA or more are read, since no device of the
design works below that and a drawn junction's leakage would hide the
channel there. The local slope factor falls steadily into weak inversion, so
the least value lies at that floor at every point of the table.

.. figure:: devices/slope_factor.png

   Slope factor against L at every corner and temperature, from the run of
   section 8.

The pfet's n stays between 1.397 and 1.439 over every length, corner and
temperature. The nfet's falls from 1.388 at 0.35 um to 1.211 at 2 um and
rises again to 1.27 at 4 and 8 um, where the 1 um finger sits on another
model bin. The native device's is 1.136 from 0.6 um up, and 1.46 to 1.55 at
0.5 um, which the kit models in a bin of its own.

4. Body effect of the pfet
--------------------------

The body table gives gmb/gm of the bulk-driven pfet over the well bias that
such a device sees.

.. figure:: devices/body_ratio.png

   gmb/gm of pfet_01v8_lvt against the well bias at two gate voltages, at
   ss -20 C, tt 27 C and ff 85 C, from the run of section 8.

gmb/gm rises with forward bias and with length, and falls with gate
voltage. At 0.5 nA for each micrometre of width, gmb/ID at tt and 27 C is
7.3 per volt at 1 um and 6.2 per volt at 6 um of length. The tables refuse that density at ff and 85 C for L of 1 um, where
the device already carries 3 nA/um with its gate on its source.

5. gm/ID
--------

The figure below shows the gm/ID table against current density at the
typical corner.

.. figure:: devices/gm_id.png

   gm/ID against ID/W at tt, 27 C and |VDS| of 0.2 V, from the run of
   section 8.

6. Mismatch
-----------

The kit's mismatch model moves only the threshold of each device. Each
mismatch run places 200 pairs of each of four sizes on one gate sweep at
|VDS| of 0.2 V, in 4 mV steps, and reads each device's gate voltage at 10 nA
for each square of its size. The spread of the pair differences is the
threshold mismatch, and the spread of the current differences at the sweep
point nearest that current is the current mismatch. A and its current twin
come from a fit of sigma = A/sqrt(WL) through the origin, each size weighted
by the inverse square of its spread, since every size has the same count of
pairs.

.. list-table::
   :header-rows: 1

   * - Device
     - Sizes W x L (um)
     - AV at tt, 27 C (mV um)
     - AV over all corners (mV um)
     - Kit (mV um)
     - AI over all corners (% um)
   * - nfet_01v8_lvt
     - 1 x 0.5, 1 x 2, 2 x 4, 4 x 8
     - 7.51
     - 7.14 to 8.01
     - 7.72
     - 16.5 to 24.2
   * - pfet_01v8_lvt
     - 1 x 0.5, 1 x 2, 2 x 4, 4 x 8
     - 13.94
     - 13.66 to 15.04
     - 15.40
     - 24.2 to 29.2
   * - nfet_03v3_nvt
     - 4 x 0.5, 8 x 0.9, 16 x 0.9, 32 x 0.9
     - 11.95
     - 11.48 to 12.60
     - 11.62
     - 28.5 to 39.7

The kit's figure is the device's threshold parameter times the square root
of two for a pair, and for the native device also times the 1.37 of its
threshold expression. The native sizes keep W at 4 um or more, where the
width factor of that expression stays within 4 % of one.

.. figure:: devices/pelgrom.png

   Threshold spread of each pair size at every corner and temperature, with
   the fit at tt and 27 C and the kit's line, from the run of section 8.

7. Second opinions
------------------

Each kind of figure is compared with a second method at every point that the
table holds. The table below gives the tolerance of each comparison and its
result.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 38

   * - Figure
     - Second opinion
     - Tolerance
     - Result
   * - n
     - gm/ID of the model against 1/(n UT) at the same point
     - 5 %
     - holds at all 240 points, within 0.05 %
   * - gmb/gm
     - n - 1 from the same point
     - 25 %
     - holds at 128 of 240 points; listed as a miss in ``signoff/pending``
   * - gmb/gm
     - gmb/ID of the model against the slope of ln(ID) over 0.1 V of well
       bias on either side of zero, at every gate point of the body table
     - 5 %
     - holds at all 90 points of the pfet, within 2.4 %
   * - AV
     - the kit's mismatch parameter
     - 15 %
     - holds at all 45 corners and temperatures, ratio 0.887 to 1.084
   * - gm/ID, ID/W, gm/gds, gmb/ID
     - an operating point of the pfet at 1 um, |VGS| 0.3 V and |VDS| 0.2 V,
       with the well on the source and 0.1 V forward (a test)
     - 0.1 %
     - holds
   * - AI
     - gm/ID times the threshold spread, for the pfet pair of 1 x 2 um at tt
       and 27 C (a test)
     - 5 %
     - holds

The comparison of gmb/gm with n - 1 does not hold in this kit. The ratio of
the two runs from 0.59 to 0.89 for the pfet, 0.61 to 1.18 for the nfet, and
0.32 to 1.67 for the native device. The kit's models set the subthreshold
slope with parameters of their own (NFACTOR, CIT and the CDSC terms), which
do not enter the body effect, so n - 1 is no estimate of gmb/gm here. The
test of that comparison stays in as an expected failure, and the body table
is held instead by the finite-step comparison of the row after it, which
would catch a factor of two or a swapped sign.

8. Runs and the CI check
------------------------

Every figure and table of this section comes from one run of
``nilwatt characterise`` on this tree: 90 ngspice runs, 9.34 core-minutes,
1 min 20 s on 8 workers. The figures are redrawn from the committed tables
by ``nilwatt characterise --plots``.

CI does not rerun the characterisation. ``make test`` runs
``nilwatt characterise --check``, which regenerates the typical corner at
27 C for the shortest and longest length of each device, mismatch pairs
included, with the seeds of the whole run, and compares every figure with
the committed tables. It fails when any figure differs by more than 1 % from
its committed value. On this tree every figure agreed within 0.0005 %, in 6
ngspice runs and 0.58 core-minutes.
