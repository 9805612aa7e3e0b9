.. ===========================================================================
.. integrator.rst    datasheet section of the Gm-C integrator, first part
.. ===========================================================================

Gm-C integrator adsm_integrator
===============================

1. Design
---------

The integrator is not drawn yet. This section states the transconductor
connection that it will use and how the ratio m of eq. 12 enters that
connection, because the reference paper cites the transconductor without
giving its topology.

Each side of the transconductor has three groups of pfet_01v8_lvt devices,
all with the input on their n-wells and their sources on one node. M1A and
M1B form a tailed pair. Their common gate G1 is held by a servo, in which two
replicas of M1, one on each input, hold the sum of their currents at a copy
of IB, so that M1A and M1B share a fixed total as a tailed pair does, with no
tail device taking headroom from a 0.40 V supply. M3A and M3B, of M1's size,
and M2A and M2B, of a ratio r of M1's W/L, are tail-less and sit on a gate
that follows IB only slowly, so that each of them carries an exponential of
its own input.

2. How m enters the connection
------------------------------

In weak inversion with a constant slope factor n, a bulk-driven pfet's
current varies as exp(-k v) with the voltage v on its well, where
k = (n - 1)/(n UT). With x = k vid, the tailed pair's differential current is
2 I1 tanh(x/2), about I1 (x - x^3/12), and a tail-less pair's is
2 I sinh(x/2), about I (x + x^3/24). Let m be the tailed devices' share of
the total current. The differential current is then proportional to
x + (1 - 3m) x^3/24, and a sine of amplitude A gives

    HD3 = (1 - 3m) (k A)^2 / 96,

which vanishes at m = 1/3, as eq. 12 does. The tail-less current of M2 and M3
is (1 + r) times that of M1, so m = 1/(2 + r), the form of eq. 13. Equal
aspect ratios of M1, M2 and M3, r = 1, give m = 1/3, and the integrator is
sized so.

3. Linearity study
------------------

The derivation leaves out how n moves with the well's voltage, which is the
origin of the gamma term of eq. 12. The linearity study of the integrator's
connection holds the outputs at half of VDD, biases the connection with
ideal sources and sweeps r at tt, ss_cold_low and ff_hot_high. It finds the
least HD3 at a ratio of 0.75 (m = 0.364) at all three corners, and at least
69 dB below the fundamental at the designed ratio of 1, inside the -60 dBc
that section 7.6 of the architecture allows for THD. The figures and the
command that made them are in that study's section 2.

4. Output level
---------------

The comparator accepts its inputs between 0.05 and 0.15 V below VDD, so the
integrator's outputs must sit there. A pull-up from VDD then has 0.05 to
0.15 V across it, where its output resistance falls. The output level study
of the integrator balances such a pull-up against an nfet mirror that
carries one side's current and reads the gain that the connection's
transconductance gives across it. It finds a DC gain of 15, the least that
the offset budget asks for, at every corner only from 0.2 V below VDD with a
pull-up 8 um long or longer, and from 0.25 V with one 4 um long. Inside the
comparator's window the best gain that every corner reaches is 10.7, 0.15 V
below VDD with a pull-up 8 um long, and pull-ups of 16 and 20 um, the kit's
longest, do not raise it, because the pull-up's own saturation sets the
resistance there. So the window and the gain cannot both hold with a plain
pull-up, and either the output branch raises its resistance by other means
or the comparator takes its inputs lower. That choice is open.

5. Source node
--------------

The transconductor's current must leave the input devices' drains into the
output branch, whose nfet diode or mirror sets the drain level. The committed
device tables of nfet_01v8_lvt, read through ``DeviceTables.vgs_for`` at a
drain voltage of 0.1 V, put a diode that carries 5 nA in 80 um of width at
4 um length at 0.283 V at ss, -20 C, and an input device needs 4 UT, 87 mV
at -20 C, between source and drain. On the 0.40 V of ss_cold_low that leaves
30 mV for a header that sets the source node below VDD. The replica loop of
the source node therefore has almost no range at ss_cold_low, where it must
sit near VDD, and the input common mode has to lie near VDD as the
comparator's does, so that the source-to-well junctions stay within 0.1 V
forward at ff_hot_high. That choice is open with the output level's.

6. Open items
-------------

The output stage, the common-mode feedback, the replica loop of the source
node, the bias from IB, the sizes, the layout and every bench of the
integrator's rows are not built. They stand in ``signoff/pending`` under the
integrator's rows.
