.. ===========================================================================
.. comparator.rst    datasheet section of the hysteretic comparator
.. ===========================================================================

Hysteretic comparator adsm_comparator
=====================================

1. Design
---------

The comparator follows the reference paper's section III-B. Its input pair
M15A and M15B is bulk-driven. The inputs INP and INN are the n-wells of the
pair, and the pair's sources sit on VDD with no tail device. Each side has a
boosting device, M16A beside M15A and M16B beside M15B, whose well is the
opposite input and whose gate it shares. A servo holds the current of each
boosting device at half of IB. Its drain current flows into the sense diode
M17, M19 mirrors half of it into the pfet diode M20, and M21 copies that
onto the gate node GA (or GB) against the sink MKA (or MKB), which copies a
quarter of IB from the IB input diode MIB. A rise of INN lowers M16A's
current, the servo lowers GA to restore it, and M15A sees that change on
its gate as well as its own input on its well, so the pair's gain doubles
and the common mode of the inputs cancels. M15 is five times M16, so each
side of the pair carries two and a half times IB into the load.

The pair's drain currents meet the negative-resistance load at DA and DB,
the diodes M22A and M22B and the cross-coupled M23A and M23B. The load holds
its state until the current of the rising side exceeds that of the other by
a ratio set by M23 against M22 (1.25 as drawn), which sets the hysteresis.
M18A and M18B mirror the load's diodes onto the output nodes OA and OB.
The pull-ups MUA and MUB are copies of M16A and M16B, each in a well on the
same input as its M16 and with the same gate. The servo holds M16's current
whatever the inputs do, so the pull-up current follows it too, and a large
input step no longer starves a pull-up. Two inverters drive OUTP and OUTN.

No current of the cell is set by a diode on a rail or a gate tied to a rail.
The logic devices have L of 1 um. Every part of a bulk-driven device,
M15, M16 and MU, is drawn in its own n-well inside a closed p+ ring. Each
matched group is an array of its own about one centre. The input pair takes
six rows, the load four and the servo's nfets and pfet mirrors two each,
and MKA and MKB sit in one row about MIB. M16, M18 and MU are two-part
arrays. Every part of every array ends in a dummy finger at each side, and
``nilwatt layout`` checks rings, dummies and centres on the written GDS.

2. Interface
------------

The cell's ports are VDD, VSS, INP, INN, IB, OUTP and OUTN. IB takes the bias
current into an nfet diode. OUTP is high once INP has risen above INN by H
and low once it has fallen below INN by H. OUTN is its complement except
near each edge, where the outputs' unequal rise and fall delays leave both
high, or both low at ss_cold_low, for microseconds. One output read alone
therefore does not carry the DAC's duty cycle.

The comparator accepts inputs, the integrator outputs, between 0.05 and
0.15 V below VDD, and the integrator's common-mode feedback is to hold its
outputs inside that window. The design point puts them 0.1 V below VDD.
The sources of the bulk-driven devices then sit at most 0.15 V forward of
their wells, and H and the well currents hold their rows at both ends of
the window (section 4).

3. Sizes
--------

The sizes below are the design point of ``design/adsm.toml``. ``nilwatt
size`` sizes the load M22 and M23 from its targets of H and of its spread
(Sizing, section 2). The other sizes are set by hand. The pair's width
trades its drive at ss_cold_low against its current at the ff hot corners,
where the servo rails. The servo mirrors M20 and M21 have four times the
area of the first design, which halves the comparator's offset, and MK
takes MIB's finger. Every device is drawn as fingers of the width and
length given.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W x L (um)
     - Fingers
   * - MIB
     - IB input diode
     - 1 x 4
     - 8
   * - M15A, M15B
     - bulk-driven input pair
     - 1 x 3
     - 6 parts of 5
   * - M16A, M16B
     - boosting devices
     - 1 x 3
     - 2 parts of 3
   * - M17A, M17B
     - servo sense diodes
     - 1 x 1
     - 2 parts of 8
   * - M19A, M19B
     - servo mirrors
     - 1 x 1
     - 2 parts of 4
   * - M20A, M20B and M21A, M21B
     - servo pfet mirrors
     - 1 x 4
     - 2 parts of 4
   * - MKA, MKB
     - servo sinks
     - 1 x 4
     - 2 parts of 1
   * - M22A, M22B
     - load diodes
     - 1 x 1
     - 4 parts of 8
   * - M23A, M23B
     - cross-coupled load
     - 1 x 1
     - 4 parts of 10
   * - M18A, M18B
     - output pull-downs
     - 1 x 1
     - 2 parts of 8
   * - MUA, MUB
     - output pull-ups, copies of M16
     - 1 x 3
     - 2 parts of 3
   * - inverters
     - nfet and pfet
     - 0.42 x 1
     - 1 each

The layout is 14320 um2, as ``nilwatt layout`` draws it and signoff measures
it. Each input's well is the wells of ten parts, six of M15 on its side and
two each of M16 and MU on the other, with the area and perimeter that
``design/cells/adsm_comparator.wells.spice`` records.

4. Performance
--------------

The figures below were measured by ``signoff run signoff/adsm.toml``, as
``make test`` runs it, on the netlist that signoff extracts from the layout,
at the nine corners of the specification. H is half the width of the
hysteresis loop and tau10 the delay of the worse edge at an overdrive of
10 mV past a trip point. The ramp delay is that of the worse edge for an
input ramping at 2 IB/C1 through a trip point, and a + tau adds H C1/(2 IB)
to it, with the design point's IB and C1. The current is the mean over the
bench's triangle, IB left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - H (mV)
     - tau10 (us)
     - tau300 (us)
     - Ramp delay (us)
     - a + tau (us)
     - Current (nA)
   * - tt
     - 8.68
     - 61.9
     - 7.4
     - 68.6
     - 112.0
     - 37.6
   * - ss_cold_low
     - 6.67
     - 92.3
     - 12.8
     - 85.5
     - 118.9
     - 32.5
   * - ss_cold_high
     - 8.93
     - 67.9
     - 8.5
     - 68.9
     - 113.5
     - 39.3
   * - ss_hot_low
     - 7.67
     - 58.5
     - 7.2
     - 66.8
     - 105.1
     - 36.9
   * - ss_hot_high
     - 7.98
     - 61.1
     - 8.2
     - 69.3
     - 109.1
     - 36.0
   * - ff_cold_low
     - 7.63
     - 61.1
     - 7.1
     - 65.1
     - 103.3
     - 38.8
   * - ff_cold_high
     - 9.03
     - 64.1
     - 8.1
     - 68.5
     - 113.6
     - 37.4
   * - ff_hot_low
     - 12.60
     - 25.1
     - 2.8
     - 43.2
     - 106.2
     - 91.0
   * - ff_hot_high
     - 13.43
     - 25.1
     - 3.5
     - 43.2
     - 110.3
     - 95.0

Every nominal row holds at every corner. The delay at 300 mV of overdrive
is shorter than the one at 10 mV at every corner, because the pull-ups now
follow M16 and no longer starve on a large step. The well currents of the
inputs lie between -0.22 and 9.2 pA at the design point's common mode.

The same run drives the short bench with the inputs at each end of the
common-mode window. H then runs from 5.21 mV, at ss_cold_low with the
inputs 0.15 V below VDD, to 14.40 mV, at ff_hot_high with the inputs
0.15 V below VDD. The well currents run from -40.96 pA, at ss_hot_low with
the inputs 0.15 V below VDD, to 23.77 pA, at ff_hot_high with the inputs
0.05 V below VDD.

The run also draws twenty fixed-seed mismatch samples at each of tt,
ss_cold_low and ff_hot_high on the short bench. The table below gives H
over them and the standard deviation of the offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - H, least (mV)
     - H, greatest (mV)
     - Samples outside 5 to 15 mV
     - Offset sigma (mV)
   * - tt
     - 4.48
     - 12.32
     - 1
     - 9.28
   * - ss_cold_low
     - 1.36
     - 11.85
     - 3
     - 7.38
   * - ff_hot_high
     - 7.15
     - 19.00
     - 5
     - 5.56

5. Known limits
---------------

The bias does not follow IB at both ends of the corners. At ss_cold_low
the servo gates sit 18 mV above ground, MKA and MKB leave saturation and
the boost is lost, and at ff_hot_low and ff_hot_high they sit about 10 mV
below VDD, M21 is in triode and the pair carries about twice its current
at tt by the window table of ``nilwatt size``. That is why H is least at
ss_cold_low and greatest at the ff hot corners, and why the current there
is 95 nA. The cause is the kit's pfet rather than the sizes. Read through
``DeviceTables.with_well`` at 1 um length and 0.1 V forward, the committed
tables give pfet_01v8_lvt 150 times the current density at ff, 85 C and a
VSG of 0.125 V that they give at ss, -20 C and a VSG of 0.3 V, so no pair
whose gate a servo drives between 4 UT from ground and 4 UT from VDD carries
one current at both corners. A pfet header on the pair's sources, driven
from ground to VDD, passes 1.7 times as much at ff, 85 C with its gate on
VDD as at ss, -20 C with its gate on ground, by the same tables with no
forward bias, so it cannot throttle the pair at ff_hot_high and pass it at
ss_cold_low. The input common mode moves the pair by the body effect alone,
within its 0.1 V window. ``nilwatt size`` prints the devices out of their
window, and the row ``nilwatt:sizing:corner_windows`` keeps the item open.

The hysteresis does not hold its window on mismatch at the two ends of the
bias range. The load's Vth mismatch moves H by its own size there, where
the boost is lost. The binding mismatch row stands in ``signoff/pending``
with the figures of section 4. Three further attempts on the extracted
netlist are recorded with the row as out of reach. A load of half again the
area leaves 3 of 60 samples outside, but it needs a wider pair, and the
10 mV delay at ss_cold_low and the input well current at ss_hot_low then
miss their rows, so it was not kept. A smaller load ratio and a shorter
pair each left more samples outside and took H below 5 mV at ss_cold_low.

The comparator's offset reaches the modulator's input divided by the
integrator's DC gain. With a quarter of the 2.5 mV offset target as its
share (``nilwatt.equations.offset``), the offset sigma of section 4 asks
for an integrator DC gain of at least 15, from the 9.28 mV at tt, which the
integrator's pending row carries.

At the six crossing corners the run of ``make crossings`` gives the figures
of the crossing table, and each miss stands in ``signoff/pending``.
