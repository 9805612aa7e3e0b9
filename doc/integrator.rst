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

4. Interface and output node
----------------------------

The cell's ports are VDD, VSS, INP, INN, IB, OUTP and OUTN. IB takes the
bias current into an nfet diode. The modulator's inputs sit 0.05 V below
VDD, and their common mode must follow VDD, ripple included, because
mismatch of the bulk-driven pair turns a common-mode step into offset. The
differential amplitude A at which u reaches 0.4 is 0.8 IB/Gm (section 6), so
each input stays within 0.09 V below VDD at every corner. The loops hold S
and S1 at or below VDD, so no source-to-well junction of the transconductor
is more than 0.1 V forward. Each output must carry C1, which the cell leaves
out. The benches load each output with the kit's cap_mim_m3_1 of the planned
size, 158 um square for 50 pF.

The output node is where the pull-up, the output nfet, the sense well, C1,
the DAC and the comparator's wells meet. The DAC form chosen for it is a
pfet source of IB on each output that is never switched, beside an nfet sink
of 2 IB that is steered to one output or the other. The modulator's output,
which the 1 MHz sampler reads, is the same signal that steers this sink.
Each output then carries IB in and, on average, IB out, so the DAC asks no
common-mode current of the pull-ups and leaves the level where the feedback
puts it. The two forms that the architecture's section 7.3 rules out fail
exactly there. A pfet source behind a series switch is starved by the 0.05
to 0.15 V that the output leaves it, and a steered sink alone asks the
pull-ups for IB more and moves the level out of the comparator's window.

In the loop the outputs are free and the comparator holds their
difference near zero. The integrator's own rows hold the outputs 0.125 V
below VDD for Gm and the output resistance, and the in-loop bench judges
the cell where the loop puts it. It frees the outputs on C1 with the DAC's
currents applied by ideal sources in the chosen form, sweeps the
differential input to find the input that nulls the differential output,
and reads the gain and the level there. A transient with the sink steered
at 2.5 kHz gives the level in each of the DAC's two states.

The level is the logarithm of a ratio of copies of IB divided by k, so
each mirror's threshold mismatch moves it by that mismatch times gm/gmb.
The mirrors with the most weight were the bias copies MKX and MKY and the
loops' copies MNY to MPX, drawn at 1 um wide. They now take fingers of
2 by 8 um, which narrowed the level's spread at tt to the figures of
section 6 at the cost of the area given there.

5. Sizes
--------

The sizes below are the design point of ``design/adsm.toml``. Every device
is drawn as fingers of the width and length given, shared out evenly over
its parts. The transconductor and every pfet that copies its current take
L of 3 um, which keeps the input wells small enough for their leakage at
ff_hot_high, and the output stage's nfets and pull-ups L of 8 um, for
their output resistance. The bias copies and the loops' copies take L of
8 um for their matching.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - W x L (um)
     - Fingers
   * - MIB
     - IB input diode
     - 2 x 8
     - 8, in two parts
   * - MKY, MKX, MK3
     - copies of IB for the loops and G3
     - 2 x 8
     - 4, 2, 4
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
     - 2 x 8
     - 4 each, in two parts
   * - MPZY, MPY, MPZX, MPX
     - pfet copies of the loops
     - 2 x 8
     - 4 each, in two parts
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

The figures below come from the signoff run of ``make test`` on the
extracted netlist of commit 8bb5da0, whose cell this design point keeps.
The held gain is Gm times the differential output resistance with the
outputs held 0.125 V below VDD, the well current is that into INP at plus
50 mV, and the level, supply and settling are those of the free outputs on C1
at zero input. The in-loop gain is that of the in-loop bench, whose level
at the output's null equals the free outputs' level within 0.1 mV at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (nS)
     - Held gain
     - Well (pA)
     - Level below VDD (V)
     - Supply (nA)
     - Settling (ms)
     - In-loop gain
   * - tt
     - 63.0
     - 23.4
     - 9.6
     - 0.111
     - 48.0
     - 5.9
     - 20.5
   * - ss_cold_low
     - 67.6
     - 25.1
     - 3.4
     - 0.130
     - 49.4
     - 8.1
     - 25.8
   * - ss_cold_high
     - 74.4
     - 27.2
     - 12.5
     - 0.120
     - 49.4
     - 7.6
     - 26.2
   * - ss_hot_low
     - 54.5
     - 18.4
     - 27.3
     - 0.114
     - 47.3
     - 6.5
     - 16.8
   * - ss_hot_high
     - 57.3
     - 19.2
     - 36.4
     - 0.113
     - 48.0
     - 6.4
     - 17.3
   * - ff_cold_low
     - 68.5
     - 23.8
     - 5.5
     - 0.114
     - 49.2
     - 5.7
     - 21.9
   * - ff_cold_high
     - 73.9
     - 25.2
     - 14.3
     - 0.113
     - 49.8
     - 5.6
     - 22.9
   * - ff_hot_low
     - 87.0
     - 15.1
     - 31.8
     - 0.075
     - 75.1
     - 2.4
     - 5.75
   * - ff_hot_high
     - 92.5
     - 15.9
     - 40.6
     - 0.078
     - 76.9
     - 2.5
     - 6.42

Gm at tt gives A = 0.8 IB/Gm = 64 mV. The change of Gm from zero input to
plus or minus 50 mV stays within 1.04 % at every corner, and the common-mode
step shows no overshoot. Twenty fixed-seed samples give an input offset of
2.45 mV sigma at tt and 2.49 mV at ss_cold_low. The level moves by under
0.08 mV between the DAC's two states at every corner.

The in-loop gain misses its 15 at the two ff hot corners, the one figure
of this section that a row does not meet. There the common-mode feedback
puts the outputs 0.075 to 0.078 V below VDD, the pull-ups M6A and M6B work
with under 2.6 UT across them, and their output resistance falls to about
75 MOhm. The causes are the bias loops of S and S1, which run out of range
at ff_hot_high and let the transconductor and the output branch carry
nearly twice their tt currents, and the pull-up mirror, whose diode M10
works with about 30 mV across it there. Three recorded attempts on the
pull-ups and two on the headers, given in section 9 of the design review
table, each moved another corner or row out, so the rows
``integrator_gain_loop`` and ``integrator_gain_mismatch`` stand in
``signoff/pending`` with their figures.

Twenty fixed-seed samples of the in-loop bench in the same run put the
level 0.093 to 0.124 V below VDD at tt (sigma 9.8 mV), 0.113 to 0.141 V at
ss_cold_low (8.8 mV) and 0.066 to 0.086 V at ff_hot_high (5.9 mV), all
inside the comparator's window. Before the bias copies and loop mirrors
were enlarged, ``signoff sim signoff/adsm.toml integrator_loop --samples 20
--schematic`` gave 0.072 to 0.162 V at tt (sigma 25.4 mV). The gains of the
same samples are 14.7 to 23.7 at tt, 21.5 to 27.3 at ss_cold_low and 4.33
to 7.92 at ff_hot_high. The enlarged mirrors grew the drawn cell from
54800 to 75000 um2.

At the crossing corners, ``signoff sim signoff/adsm_crossings.toml
integrator integrator_cm --samples 0`` on the extracted netlist of the
earlier sizes found Gm of 203 nS and a held gain of 13.6 at fs_hot_high,
and a change of Gm at A of 1.24 % at sf_cold_low and -1.47 % at
sf_hot_high. These misses stand in ``signoff/pending``, and the in-loop
bench has not run at the crossings.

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

The in-loop bench applies the DAC's currents by ideal sources, so neither
the output resistance of the DAC's pfet source and nfet sink nor any
mismatch between them loads the output node yet. A fresh reviewer found
the level moving by 28 to 36 mV for each nA of common-mode imbalance, so
the drawn DAC must be judged in the same bench.
