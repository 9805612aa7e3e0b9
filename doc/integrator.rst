.. ===========================================================================
.. integrator.rst    datasheet section of the Gm-C integrator
.. ===========================================================================

Gm-C integrator adsm_integrator
===============================

1. Design
---------

The integrator follows the reference paper's section III-A. A bulk-driven
transconductor drives a folded output stage, each output carries C1, and a
common-mode feedback loop holds both outputs inside the comparator's input
window. The reference paper cites the transconductor without its topology,
so sections 2 and 3 state the connection used here and how m of eq. 12
enters it.

Every input device is a pfet_01v8_lvt with its n-well on INP or INN, in a
well of its own inside a closed p+ ring. Each side has three groups of the
same W/L, all on the gate G3 of the diode M3R, whose well and source are on
VDD and which carries the copy of IB that MK3 sinks. G3 absorbs most of the
spread of the pfet's threshold over the corners, falling near ground at
ss_cold_low and rising near VDD at the ff hot corners.

The sources sit on two nodes that replica loops set below VDD. M1A and M1B
have theirs on S1. Two replicas of M1, M1RA and M1RB, sit on S1 and G3 with
their wells on INP and INN, and their summed drain current flows into the
nfet diode MNY. MZY copies it into the pfet diode MPZY and MPY copies it
onto the node Y against the sink MKY, a copy of IB. Y drives the gate and
the well of the header MH1 from VDD to S1. When the replicas carry more than
MKY's copy, Y rises, MH1 passes less and S1 falls, so the loop holds the
replicas' sum. The replicas see the inputs as the pair does, so the pair's
total current stays fixed as a tailed pair's would, with no tail device
taking headroom from a 0.40 V supply. M2A, M2B, M3A and M3B have their
sources on S, which the same kind of loop sets through the replica M3S,
the copies MNX, MZX, MPZX and MPX, the sink MKX and the header MHS. M3S has
its well on VDD and does not see the inputs, so M2 and M3 stay tail-less
and each carries an exponential of its own input.

The loops serve a second purpose. A pfet_01v8_lvt that carries a few nA
needs a gate near ground at ss_cold_low and a gate above its source at the
ff hot corners, and G3 cannot rise above VDD. M3R then runs with almost no
voltage across it, and a saturated device on its gate would carry several
times its current. The loops lower S and S1 there until the replicas carry
their copies of IB, which holds the transconductor's current and keeps each
source-to-well junction under 0.1 V forward. Each header has its gate and
its well on one node, so that at ss_cold_low, with Y and X near ground and
the well forward, it passes its current with a few mV across it, while at
the ff hot corners, with the node near VDD, it can throttle the current.
The two-stage copy from the replica to Y or X lets the node rise to VDD,
which a replica's own drain, held below the source node, could not.

The drain currents of each side meet an nfet diode, M4A at DA or M4B at DB.
The bleed MBR, a twin of M3S on S and G3, sets a current in the diode MBD
that MBA and MBB copy off DA and DB, so that about 40 % of the
transconductor's current reaches M4 at tt. M5A and M5B mirror that
remainder onto the outputs OUTP and OUTN, and the pull-ups M6A and M6B
source it. The signal current reaches the outputs whole while the output
branch carries only that share of the DC current, which raises the output
resistance and so the DC gain by its inverse. The bleed is limited by the
change of Gm at plus and minus A, which grows once M4 carries too little
current at the ff hot corners. MBR shares its gate and source node with M2
and M3, so the bleed follows their current over the corners.

The common-mode feedback senses the outputs on the wells of M7A and M7B,
which sit on S and G3 beside M3S and draw no current from the outputs but
that of their junctions. Their summed current flows into the diode M8, M9
copies it into the pfet diode M10, and M6A and M6B mirror M10. M10, M6A and
M6B have their wells on their gate GP, as the headers do. Each sense device
carries the current of M3S scaled by its width and by exp(k delta), where
delta is the outputs' level below VDD and k = gmb/ID, since M3S's well is on
VDD and both share the source node. The loop settles where the sense
current equals the pull-up current, so delta is the logarithm of a ratio
of copies of IB divided by k, which the corners move little.

OUTP follows INP. A rise of INP lowers the current of side A, M5A sinks
less and OUTP rises. Every branch current is a copy of IB through MIB and
its copies MKY, MKX and MK3, and no current is set by a diode on a rail or
a gate tied to a rail.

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
is (1 + r) times that of M1 at equal current density, so m = 1/(2 + r), the
form of eq. 13. M1, M2 and M3 have equal W/L, r = 1, and the copies of IB
in MKY and MKX are chosen so that M1, M2 and M3 carry about equal currents
with the inputs at their common mode, which gives m close to 1/3. M3S has
its well on VDD and M2 and M3 theirs on the inputs, 0.05 V lower, so the
ratio of their currents moves with k over the corners, and m with it.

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

4. Interface and design point
-----------------------------

The cell's ports are VDD, VSS, INP, INN, IB, OUTP and OUTN. IB takes the bias
current into an nfet diode. The modulator's inputs sit 0.05 V below VDD, and
the differential amplitude A at which u reaches 0.4 is 50 mV at the design
point, so each input stays within 0.075 V below VDD. The loops hold S and
S1 at or below VDD, so no source-to-well junction of the transconductor is
more than 0.1 V forward. The common-mode feedback holds the outputs about
0.125 V below VDD, inside the comparator's window of 0.05 to 0.15 V, and the
gain is measured with the outputs held there. Each output must carry C1,
which the cell leaves out. The benches load each output with the kit's
cap_mim_m3_1 of the planned size, 158 um square for 50 pF.

5. Sizes
--------

The sizes below are the design point of ``design/adsm.toml``. Every device
is drawn as fingers of the width and length given, shared out evenly over
its parts. The transconductor and every pfet that copies its current take
L of 3 um, which keeps the input wells small enough for their leakage at
ff_hot_high, and the output stage's nfets and pull-ups L of 8 um, for
their output resistance.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W x L (um)
     - Fingers
   * - MIB
     - IB input diode
     - 1 x 4
     - 4, in two parts
   * - MKY, MKX, MK3
     - copies of IB for the loops and G3
     - 1 x 4
     - 2, 1, 2
   * - M3R
     - gate reference G3
     - 6 x 3
     - 8
   * - MH1, MHS
     - headers of S1 and S
     - 4 x 4
     - 16, 30
   * - M1RA, M1RB
     - replicas of the tailed pair
     - 6 x 3
     - 6 each, in two parts
   * - M3S
     - replica of the tail-less devices
     - 6 x 3
     - 8, in two parts
   * - MNY, MZY, MNX, MZX
     - nfet copies of the loops
     - 1 x 2
     - 2 each, in two parts
   * - MPZY, MPY, MPZX, MPX
     - pfet copies of the loops
     - 1 x 2
     - 2 each, in two parts
   * - M1, M2, M3 (A and B)
     - transconductor
     - 6 x 3
     - 12 each, in two parts
   * - MBR
     - bleed replica
     - 6 x 3
     - 32
   * - MBD, MBA, MBB
     - bleed mirror
     - 8 x 8
     - 10 each, in two parts
   * - M4, M5 (A and B), M8, M9
     - output and feedback mirrors
     - 4 x 8
     - 10 each, in ten parts
   * - M6A, M6B, M10
     - pull-ups and their diode
     - 2 x 8
     - 16 each, in four parts
   * - M7A, M7B
     - common-mode sense
     - 7.5 x 3
     - 4 each, in two parts

6. Figures
----------

The figures below come from ``signoff sim signoff/adsm.toml integrator
integrator_cm --samples 0`` at the nine corners on the extracted netlist of
this design point, the runs that ``signoff run`` makes for its rows. The
gain is Gm times the differential output resistance with the outputs held
0.125 V below VDD, the well current is that into INP at plus A, and the
common mode is that of the free outputs on C1. Every row of the integrator
holds at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (nS)
     - Gain
     - Well (pA)
     - Common mode below VDD (V)
     - Supply (nA)
     - Settling (ms)
   * - tt
     - 62.4
     - 23.5
     - 9.4
     - 0.114
     - 47.6
     - 6.1
   * - ss_cold_low
     - 74.6
     - 25.1
     - 3.0
     - 0.137
     - 53.1
     - 8.1
   * - ss_cold_high
     - 74.7
     - 27.3
     - 12.3
     - 0.121
     - 49.5
     - 7.7
   * - ss_hot_low
     - 53.1
     - 18.4
     - 27.2
     - 0.117
     - 46.2
     - 6.7
   * - ss_hot_high
     - 54.3
     - 19.2
     - 36.6
     - 0.115
     - 46.0
     - 6.6
   * - ff_cold_low
     - 69.9
     - 23.8
     - 5.3
     - 0.118
     - 49.9
     - 5.9
   * - ff_cold_high
     - 71.7
     - 25.2
     - 14.2
     - 0.115
     - 48.6
     - 5.8
   * - ff_hot_low
     - 83.4
     - 15.1
     - 31.8
     - 0.080
     - 72.6
     - 2.6
   * - ff_hot_high
     - 88.2
     - 15.8
     - 40.6
     - 0.082
     - 74.4
     - 2.6

Gm at tt gives A = 0.8 IB/Gm = 64 mV. The change of Gm from zero input to
plus or minus A stays within 1.12 % at every corner, largest at the ff hot
corners. The common-mode step shows no overshoot at any corner. Twenty
fixed-seed mismatch samples on the same netlist give an input offset of
2.19 mV sigma at tt and 2.25 mV at ss_cold_low, the corner that ``nilwatt
size`` predicts worst.

The gain has the least margin at the ff hot corners. There the pull-up M6
carries its current with 0.125 V across it at 85 C, about 4 UT, where its
own saturation sets the output resistance, and the bleed cannot take more
of the current without moving Gm past its row at plus and minus A. The
common-mode feedback puts the outputs 0.08 V below VDD there, lower than
the level at which the gain is measured, so the gain in the loop is lower
than the figure above.

At the crossing corners, ``signoff sim signoff/adsm_crossings.toml
integrator integrator_cm --samples 0`` on the extracted netlist finds Gm
of 203 nS and a gain of 13.6 at fs_hot_high, where the fast pfet leaves the
headers no range to hold the current, and a change of Gm at A of 1.24 % at
sf_cold_low and -1.47 % at sf_hot_high. The common mode stays between 0.058
and 0.140 V below VDD there. These misses stand in ``signoff/pending``.

7. Limits of the benches
------------------------

The wells of the headers, of the loops' pfet copies and of the pull-ups lie
on inner nets, X, Y, ZX, ZY and GP. The benches place the kit's n-well
diode only on pins, so these wells carry the capacitance that extraction
gives and no junction current. At ss_cold_low the headers' wells sit near
ground with their sources on VDD, 0.35 V forward, where the models give a
few pA of junction current. The models carry no parasitic bipolar device,
so the current that such a forward junction would send into the substrate
is not simulated either. The noise and HD3 benches of the integrator, and
the m sweep on the drawn cell, are not built yet.
