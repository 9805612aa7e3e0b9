.. ===========================================================================
.. equations.rst    notes on the equation engine and its checks
.. ===========================================================================

Equation engine
===============

1. Design
---------

The equation engine carries the reference paper's analysis as sympy
expressions, each with a numeric form that refuses a missing or non-finite
input. It lives in ``src/nilwatt/equations``, one module for each group of
equations in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Module
     - Equations
     - Contents
   * - ``period``
     - 3 to 8
     - T1, T2, u of the transconductor, duty cycle, period and eq. 8 applied
       to eqs. 3 and 4
   * - ``lossy``
     - 9 to 11
     - x of the differential loop, the period and series of the lossy loop,
       HD3, and the closed-form lossy loop used as their reference
   * - ``transconductor``
     - 12 and 13
     - HD3 of the bulk-driven transconductor and m of the linearising devices
   * - ``noise``
     - 21 and 22
     - input-referred thermal and flicker densities
   * - ``snr``
     - 23 to 25
     - SNRa, SNRd as printed and with the derived 3/8, and their combination
   * - ``offset``
     - 28 and 29
     - spread of the DAC current and of the input offset

``nilwatt compare`` sets each prediction beside the figure that ngspice made
for it and writes the table *Predictions beside ngspice*. Section 6 describes
it.

2. The differential loop
------------------------

Each integrator output carries C1 to ground, the output resistance Ro of
the transconductor and the DAC in parallel, the transconductor's current
gm Vin/2 and the DAC's current IB, of opposite signs on the two outputs. The
differential voltage vd across the outputs therefore obeys

    C1 dvd/dt = 2 IB (u - s) - vd/Ro,

with u = gm Vin/(2 IB) of eq. 5 and s = +1 or -1 the comparator's output,
which changes a time tau after vd crosses H or -H. For a lossless
integrator this gives eqs. 3 and 4 as printed, since vd ramps at
2 IB (1 - u)/C1 across 2H plus the overshoot of the delay.

The differential loop is thus the single-ended loop of the printed lossy
analysis with a ramp current of 2 IB, capacitance C1, resistance Ro and
threshold H. In units of Ro C1 for time and 2 IB Ro for voltage, its only
parameters are h = H/(2 IB Ro), e = tau/(Ro C1) and u, and the series of
eqs. 9 to 11 run in

    x = h + e = H/(2 IB Ro) + tau/(Ro C1).

The printed form divides H by IB Ro, which counts H twice against the ramp
term H C1/(2 IB) of eq. 3. Without delay, the closed-form loop lengthens the
period by x^2/3 with the engine's x, and the printed x would predict four
times that (test ``test_differential_x_gives_the_period_of_the_closed_loop``).

The closed-form loop follows from the exponential relaxation of vd towards
2 IB Ro (u - s). Each peak and valley depends only on h, e and u, because
the comparator always switches at a threshold, so

    peak   = (u + 1) + (h - u - 1) exp(-e)
    valley = (u - 1) + (-h - u + 1) exp(-e)
    T1     = ln((peak - u + 1)/(-h - u + 1)) + e
    T2     = ln((valley - u - 1)/(h - u - 1)) + e,

in units of Ro C1. ``lossy.half_periods_exact`` evaluates these.

3. Where the engine differs from the printed forms
--------------------------------------------------

The engine keeps every printed equation. The closed-form loop and the
derivations below show where each one stops holding, and the tests named
beside each point hold the finding.

1. **x** is the differential form of section 2.
2. **Delay in eq. 9.** Expanding the closed-form loop at u = 0 gives
   To/(Ro C1) = 4 (h + e) - 2 e (2 h + e) + O(x^3). The second term is first
   order in 1/(Ro C1) and absent from eq. 9, which holds only where the delay
   is small against the ramp term
   (``test_delay_adds_a_first_order_term_that_eq_9_lacks``).
3. **Gain in eq. 10.** Without delay the closed-form loop recovers
   (1 + 2x^2/3) u + (2x^2/3) u^3. The printed series leaves out the linear
   part, which scales u and does not move HD3
   (``test_eq_10_cubic_term_against_the_closed_loop``).
4. **VDD/2 in eq. 12** is the forward well bias of the paper's pair, whose
   sources sit on VDD and wells at mid supply. The engine takes the forward
   bias of the project's pair instead, and reads gamma^2/(2|phi_F| - VSB)
   as 4 (gmb/gm)^2 from the pfet body table. It takes n as 1/(UT gm/ID) at
   the same bias.
5. **Eq. 24.** A sampler of period Ts moves each edge by an error spread
   evenly over one tick, of variance Ts^2/12. Eq. 8 takes u of a period from
   two rising edges and a falling edge, 2 f - r1 - r2 over To, whose errors
   give a low-frequency density of 8 Ts^2/12 per period. Over a band BW
   sampled once a period at fo, that leaves an in-band noise of
   (4/3) Ts^2 BW fo, and an SNR of (3/8) u^2 fs^2/(BW fo) for a sine of depth
   u. Eq. 24 has 3/4, twice this. The engine carries the derived form beside
   the printed one, and ``nilwatt compare`` judges the derived form against
   the synthetic modulator of section 5
   (``test_derived_eq_24_is_half_the_printed_form``). The derivation counts
   periods at the rest frequency fo. A sine of depth u lowers their mean rate
   to fo (1 - u^2/2), which lifts the SNR by 0.36 dB at u = 0.4.

4. Inputs of each prediction
----------------------------

Each prediction draws on characterised device data from ``data/devices``,
on figures that ngspice simulated for a cell, and on values of the design
point. The table below names them.

.. list-table::
   :header-rows: 1
   :widths: 22 28 26 24

   * - Prediction
     - Characterised device data
     - Simulated cell figures
     - Design values
   * - period and fc (eqs. 7, 9)
     - none
     - H and the delay from the comparator bench, Ro from the integrator
       bench
     - IB, C1
   * - HD3 of the loop (eq. 11)
     - none
     - H, the delay and Ro as above
     - IB, C1, the depth
   * - HD3 of the transconductor (eq. 12)
     - gmb/gm at the forward bias, gm/ID
     - none
     - m, Vin, the forward bias
   * - noise (eqs. 21, 22)
     - n, gm and gmb from the gm/ID tables at the branch currents
     - none
     - sizes, currents, and the flicker constants, which are not yet
       characterised
   * - SNR (eqs. 23 to 25)
     - none
     - the in-band noise, fc
     - the sampler rate, the band, u
   * - offset (eqs. 28, 29)
     - pair AV from the Pelgrom fit, n, gm/gmb from the tables
     - none
     - sizes of the input pair, its loads and the DAC sources

The delay that eq. 7 wants is the comparator's delay for a ramp at the
loop's slope 2 IB/C1. The comparator bench measures it and prints a + tau,
which the comparison takes at tt for eq. 7's centre frequency.

The offset budget adds a term to eq. 29. The comparator's own offset
reaches the modulator's input divided by the integrator's DC gain, and adds
to eq. 29 in quadrature. Its share is a quarter of the 2.5 mV worst-corner
target, so the integrator's DC gain must be at least the comparator's
offset sigma over 0.625 mV.

5. Second simulations
---------------------

**Behavioural loop.** ``templates/compare/lossy_loop.sp.j2`` is an ngspice
deck of ideal elements: the transconductance, Ro and C1 on each output, the
DAC, a switch with hysteresis H on vd, and a digital delay tau. It is a test
bench only and never enters a signed-off block. Each point runs 15 periods
with a time step of 1e-5 of the period, and averages the high and low times
of 12 whole periods. The loop points use IB of 5 nA, C1 of 50 pF, H of 8 mV
and a delay of a third of the ramp term, with Ro set for each x. Eq. 7 runs
on the loop with Ro of 1e15 ohm at u of 0, 0.2 and 0.4, eq. 9 at u = 0 and
x of 0.1 and 0.2, and eq. 11 at a depth of 0.2 and x of 0.1, 0.15 and 0.2,
where the series holds (design review, finding 6). Its third harmonic comes
from four static inputs at the angles pi/16, 3pi/16, 5pi/16 and 7pi/16 of a
sine, which the odd and quarter-wave symmetry of the loop turn into the
harmonics of a slow sine. A test holds one loop point to the closed-form
loop within 2e-4 (``test_behavioural_loop_against_the_closed_loop``).

**Synthetic modulator.** ``equations.synthetic.delayed_edges`` makes the
edges of an ideal integrator and a comparator with hysteresis and delay. The
integrator holds vd in time units, so that its thresholds lie at a and -a
with a = H C1/(2 IB), and the output flips tau after each crossing. A
constant input thus gives eqs. 3 and 4, and zero input a period of
4 (a + tau) (``test_delayed_loop_at_constant_input_follows_eqs_3_and_4``).
The input is a 10 Hz sine of depth 0.4, integrated in closed form between
edges. The delay is a third of a, as in the behavioural loop, and a + tau is
a quarter of the period at fo of 2.0067 kHz. The first edge falls at an
instant drawn from a fixed seed within the first sampler tick, so that no
edge sits on the sampler grid. The edges go through the 1 MHz sampler, eq. 8
and the spectrum code that the tone bench will use
(``nilwatt.analysis.adsm``), over a 16 s record and a 60 Hz band.

The centre frequency sets fo (1 - u^2/2) at 184.62 loop periods in each tone
cycle, the golden section between whole numbers. A tone cycle spans a whole
number of sampler ticks, so a whole number of loop periods in it, as at fo
of 2 kHz, repeats the quantisation pattern with the tone and heaps the noise
near DC and the tone's multiples. The run of
``nilwatt compare --only snr_digital`` gives an SNR of 57.15 dB, where the
derived form predicts 56.98 dB and eq. 24 as printed 59.99 dB. The derived
form passes within the stretch factor, and the printed form misses by a
factor of 1.92.

6. The comparison
-----------------

``nilwatt compare`` judges each available row within a factor of 1.5,
and prints whether it also holds within the stretch factor of 1.2. A row
picks the point furthest from agreement by the log of its ratio. Where
signoff has simulated a figure, the command reads it from the run folder
of ``signoff run``, from ``report.json`` and the per-corner figures beside
it, and fails on a missing or garbled report. A row whose cell is not built
is printed as not available. The command fails when an available row
misses and is not listed in ``signoff/pending`` as ``nilwatt:compare:ROW``,
when a row that is not available is not listed, and when a listed row
passes.

The fault ``eq11_factor`` of the sign-off configuration patches the 1/6 of
eq. 11 to 1/3 in a copy of the project and runs
``nilwatt compare --only hd3_lossy`` from the copy's own source tree, which
must print ``hd3_lossy FAIL``.
