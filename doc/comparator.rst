.. ===========================================================================
.. comparator.rst    datasheet section of the hysteretic comparator
.. ===========================================================================

Hysteretic comparator adsm_comparator
=====================================

1. Design
---------

The comparator follows the reference paper's section III-B. Its input pair
M15A and M15B is bulk-driven: the inputs INP and INN are the n-wells of the
pair, and the pair's sources sit on VDD with no tail device. Each input
device has a boosting device of the same size, M16A beside M15A and M16B
beside M15B, whose well is the opposite input and whose gate it shares. A
servo holds the current of each boosting device at IB: its drain current
flows into the sense diode M17, is mirrored by M19 into the pfet diode M20,
and M21 copies it onto the gate node GA (or GB) against the fixed sink MKA
(or MKB), a copy of IB from the IB input diode MIB. A rise of
INN lowers M16A's current, the servo lowers GA to restore it, and M15A sees
that change on its gate as well as its own input on its well, so the pair's
transconductance doubles and the common mode of the inputs cancels.

The pair's drain currents meet the negative-resistance load at DA and DB:
the diodes M22A and M22B and the cross-coupled M23A and M23B. The load holds
its state until the current of the rising side exceeds the ratio of M23 to
M22 (1.25) times that of the other, which sets the hysteresis. M18A and M18B
mirror the load's diodes onto the output nodes OA and OB, which the pfets
MUA and MUB pull up with a copy of the boosting devices' current, and two
inverters drive OUTP and OUTN.

No current of the cell is set by a diode on a rail or a gate tied to a rail.
The logic devices have L of 1 um. The layout draws each part of a
bulk-driven device in its own n-well inside a closed p+ ring, and both
input pairs in two-dimensional common centroid. The servo's nfets M17 and
M19 share one two-row common-centroid array and its mirrors M20 and M21
another, and MKA and MKB sit in one row about MIB at its centre. The load
M22 and M23 and the output stage M18 and MU are mirrored about the cell's
centre line, because a common centroid of the load costs more delay at
ss_cold_low than the row allows (section 5). Every part of these devices
ends in a dummy finger at each side.

2. Interface
------------

The cell's ports are VDD, VSS, INP, INN, IB, OUTP and OUTN. IB takes the bias
current into an nfet diode. OUTP is high once INP has risen above INN by H
and low once it has fallen below INN by H, and OUTN is its complement.

The comparator expects its inputs, the integrator outputs, at VDD less
0.1 V. The sources of the bulk-driven devices then sit 0.1 V forward of their
wells at every corner, which keeps the well current far below 1 % of IB at
ff_hot_high and still gives the pair enough drive at ss_cold_low. The
integrator's common-mode feedback is to hold its outputs there.

3. Sizes
--------

The sizes below are the design point of ``design/adsm.toml``. The sweep
``design/comparator_sweep.py`` (table ``design/comparator_sweep.csv``) chose
them on the schematic at the nine corners, with a lumped wiring budget of
30 fF on DA and DB, 60 fF on GA and GB, 30 fF on NA and NB, and 6 fF on OA,
OB, OUTP and OUTN. The matched placement then split the servo devices into
two parts of half the fingers each, which keeps their sizes, and narrowed
the inverters to 0.42 um, which takes their gate capacitance off OA and OB.
Every device is drawn as fingers of the width and length given.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W x L (um)
     - Fingers
   * - MIB
     - IB input diode
     - 1 x 4
     - 4
   * - M15A, M15B
     - bulk-driven input pair
     - 1 x 6
     - 2 parts of 6
   * - M16A, M16B
     - boosting devices
     - 1 x 6
     - 2 parts of 6
   * - M17A, M17B
     - servo sense diodes
     - 1 x 1
     - 2 parts of 4
   * - M19A, M19B
     - servo mirrors
     - 1 x 1
     - 2 parts of 4
   * - M20A, M20B and M21A, M21B
     - servo pfet mirrors
     - 1 x 8
     - 2 parts of 2
   * - MKA, MKB
     - servo sinks
     - 1 x 4
     - 2 parts of 2
   * - M22A, M22B
     - load diodes
     - 1 x 0.5
     - 8
   * - M23A, M23B
     - cross-coupled load
     - 1 x 0.5
     - 10
   * - M18A, M18B
     - output pull-downs
     - 1 x 0.5
     - 3
   * - MUA, MUB
     - output pull-ups
     - 1 x 6
     - 3
   * - inverters
     - nfet and pfet
     - 0.42 x 1
     - 1 each

4. Performance
--------------

The figures below were measured by ``signoff run signoff/adsm.toml``, as
``make test`` runs it, on the netlist that signoff extracts from the layout,
at the nine corners of the specification. H is half the width of the
hysteresis loop, tau10 the delay of the worse edge at an overdrive of 10 mV
past a trip point, and the currents are means over the bench's triangle, IB
left out. Every comparator row holds at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - H (mV)
     - tau10 (us)
     - tau300 (us)
     - Supply (nA)
     - INP (pA)
     - INN (pA)
   * - tt
     - 10.90
     - 36.3
     - 30.7
     - 42.3
     - 1.41
     - 1.41
   * - ss_cold_low
     - 13.91
     - 97.9
     - 22.3
     - 12.9
     - -1.20
     - -1.20
   * - ss_cold_high
     - 11.50
     - 41.8
     - 38.3
     - 42.9
     - 3.51
     - 3.51
   * - ss_hot_low
     - 9.55
     - 33.6
     - 24.2
     - 42.4
     - 1.54
     - 1.54
   * - ss_hot_high
     - 9.72
     - 36.7
     - 34.2
     - 41.9
     - 6.64
     - 6.64
   * - ff_cold_low
     - 10.00
     - 36.1
     - 25.9
     - 43.8
     - -0.50
     - -0.50
   * - ff_cold_high
     - 11.37
     - 39.6
     - 42.5
     - 42.3
     - 4.57
     - 4.57
   * - ff_hot_low
     - 9.10
     - 24.8
     - 9.0
     - 60.5
     - 2.30
     - 2.30
   * - ff_hot_high
     - 9.42
     - 26.7
     - 11.5
     - 62.3
     - 7.34
     - 7.34

The delay at ss_cold_low lies 2.1 us inside its 100 us row, and it is the
cell's narrowest margin. Wiring on the load node DA and the output node OA
sets most of it: a lumped 40 fF on DA adds about 30 us there on the
schematic, and 40 fF on OA about 23 us. The well currents include the kit's
n-well diode on each input and the 0.35 to 0.5 pA that ngspice's minimum
conductance puts across it. The cell is 10270 um2.

The same run draws twenty fixed-seed mismatch samples at tt, printed by the
stretch row ``comparator_hysteresis_mismatch``. Their H has a mean of
9.9 mV and a standard deviation of 4.4 mV, from 2.4 to 19.7 mV, with 3 of
the 20 outside the 5 to 15 mV of the corner row. The centre of the loop, the
comparator's offset, has a standard deviation of 13.5 mV.

5. Known limits
---------------

At ss_cold_low the gate servos cannot hold IB: the pfets need more than
0.4 V of drive there, so GA and GB sit at ground, MKA and MKB leave
saturation, and M15 and M16 carry what full drive gives, about 1.5 nA each.
The comparator still meets its rows there, but the window check of the
architecture's section 7.5 would flag these devices, and it stands open in
``signoff/pending``.

The crossing corners run through signoff with the crossing configuration,
``make crossings``, on the extracted netlist (*Crossing corners of bench
comparator*). Four of the six miss a row. H is 17.2 mV and the 10 mV delay
240 us at sf_cold_low, H is 3.48 mV at sf_hot_high and 21.6 mV at
fs_hot_high, and at fs_cold_low the loop keeps only 0.12 mV of hysteresis.
They stand open in ``signoff/pending`` until the comparator is mended for
them.

The spread of H under mismatch is far wider than the corner row allows, and
no binding row holds the comparator over mismatch yet. Halving it would take
load devices about four times larger, whose capacitance on DA and DB the
delay at ss_cold_low cannot afford at the present currents; it stands open
in ``signoff/pending``.

The delay does not always fall with the overdrive: at ff_cold_high,
ss_cold_high and ss_hot_high the 300 mV step is as slow as the 10 mV one or
slower. So large a step moves the wells of the pair by 150 mV each way; its
cause inside the cell has not been traced.
