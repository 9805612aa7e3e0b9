.. ===========================================================================
.. design_review.rst    review findings of the plan and their cover
.. ===========================================================================

Design review table
===================

1. Scope
--------

This table follows each finding of the plan's design review to the change
that answers it and to the test or run that shows it. A finding whose part
of the design is not built yet names the part of the work that will cover
it, and stands in ``signoff/pending`` under a ``nilwatt:`` row until then.
The cases of the second review of the plan follow in section 4, the
repairs of the first landing in section 5, those of its layout in
section 6, the review of the redesigned comparator in section 7, the
repairs of the second landing in section 8, and the integrator in the loop
in section 9.

2. Findings covered by the work so far
--------------------------------------

The first three rows below are covered by the work that built the project's
pipe and the comparator cell, and the last by the equation engine.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The offset row and its fault need 720 ngspice runs, which at 5 s of
       model loading each overrun a 2-core CI.
     - high
     - The budget is held in core-minutes. Signoff writes the kit's model
       section out instead of calling it with ``.lib``, and ngspice then
       loads it in 0.19 s instead of 5.4 s (one ``op`` at tt, both forms,
       this machine); ``nilwatt bench`` loads the models the same way.
     - ``nilwatt budget``, run by ``make test`` after every ``signoff run``,
       holds each bench's and fault's runs and data rows to the allocation
       of ``signoff/budget.toml`` and prints the core-minutes beside them
       (section 8, finding 15).
   * - 2
     - A diode-biased lvt pfet cannot hold its current from ss_cold_low to
       ff_hot_high, and a 0.42/0.35 pfet leaks 153 nA at ff, 85 C.
     - high
     - No pfet diode sets a current in the comparator. The gates of the
       bulk-driven devices M16A and M16B are servoed through M17, M19, M20
       and M21 until each carries the copy of IB that MKA and MKB sink, so a
       gate sits near ground at ss_cold_low and within a few tens of
       millivolts of VDD at ff_hot_high. Logic devices use L of 1 um.
     - Covered is the absence of a diode-set current, which the schematic
       shows, and the logic length. The bias over the corners is now
       checked, and it misses at both ends. The row
       ``comparator_current`` now holds a floor of 20 nA beside its
       ceiling, and the redesigned comparator
       draws 32.5 nA at ss_cold_low and 95.0 nA at ff_hot_high against
       37.6 nA at tt in the signoff run of ``make test``. ``nilwatt size``
       checks each device's window at ss_cold_low and ff_hot_high and finds
       the servo railed at both, for the reason that the comparator's
       datasheet gives in section 5, and the row
       ``nilwatt:sizing:corner_windows`` keeps that open.
   * - 10
     - A tail-less pair with sources on VDD and wells near VDD/2 is 0.3 V
       forward at 0.60 V, and a schematic without junction areas hides it.
     - medium
     - The comparator keeps its sources on VDD and accepts its inputs, the
       integrator outputs, between 0.05 and 0.15 V below VDD, so the
       source-to-well junctions are at most 0.15 V forward at every corner.
       The integrator's output common mode is to sit in that window.
       Emitted netlists carry each finger's drawn junction areas and
       perimeters from the same code that draws it.
     - The rows ``comparator_well_inp`` and ``comparator_well_inn`` at every
       corner on the extracted netlist, and ``comparator_well_cm_inp`` and
       ``comparator_well_cm_inn`` at both ends of the window, each pin
       carrying the wells of M15 of one side and M16 and MU of the other.
   * - 6
     - The eq. 11 check passes the planted fault and fails the clean engine
       at a depth of 0.4.
     - high
     - The comparison runs on the behavioural loop at a depth of 0.2 with x
       of 0.1, 0.15 and 0.2, with x derived for the differential loop, and
       the fault runs the comparison from the copy's own source tree.
     - The eq11_factor fault of the sign-off configuration, which must
       print ``hd3_lossy FAIL``, and the test
       ``test_eq_11_against_the_closed_loop_at_three_points``.

3. Findings covered by later work
---------------------------------

The remaining findings concern parts that are not built yet. Each part
carries the fix into its own design, and its cover lands with it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 32 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3
     - Series DAC switches cannot meet 1 % leakage across the corners.
     - high
     - The DAC steers each source between two paths and never interrupts
       it.
     - The DAC leakage rows, on state at ss_cold_low and off state at
       ff_hot_high, with the DAC step.
   * - 4
     - The offset target does not fit the area allocation.
     - high
     - Matched devices, wells and rings get 50000 um2 and C1 100000 um2.
     - The sizing's area report and the area row on the drawn modulator.
   * - 5
     - Aiming the offset at 2 to 2.5 mV so that the DAC fault shows weakens
       the design.
     - high
     - The offset is sized on its merits, and eq. 29 predicts the faulted
       sigma before drawing; under 3.7 mV the fault is a listed miss.
     - The dac_source_shrunk fault entry, or its listed miss, with the DAC
       step.
   * - 7
     - Six IB cannot give u = 0.4 at 25 to 50 mV.
     - medium
     - The integrator current follows from Gm = 0.8 IB/A with the
       characterised gmb/ID.
     - The integrator bench's Gm row and its comparison, with the
       integrator.
   * - 8
     - trnoise does not repeat, and HD3 is refused as printed.
     - medium
     - Gated benches use seeded trrandom and a seeded flicker waveform, and
       the tone bench lists hd3_dbc under as_printed.
     - A test that runs the tone bench's noise sources twice with one seed,
       with the tone bench.
   * - 9
     - The hysteresis fault can slow fc out of the measured window.
     - medium
     - H C1 of at least 4e-13 C, and an idle window that holds five periods
       at 0.25 kHz.
     - The hysteresis_ratio fault and an idle-bench test on a slow
       synthetic waveform, with the modulator.

4. Cases of the second review
-----------------------------

The second review of the plan raised three cases by reading it. None of
their parts is built yet, so each stands in ``signoff/pending`` with the
rule it sets for that part.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - Rule for the part, and state
   * - 1
     - The PSRR bench has no mismatch, so both halves move together and the
       row passes whatever the real supply rejection is.
     - The PSRR bench runs on fixed-seed mismatch samples at each corner in
       a row of the project's own, which holds the worst sample to 40 dB,
       beside the locked row. Not built yet.
   * - 2
     - Every modulator row uses an ideal IB, so the modulator can fall below
       1 kHz with its own reference 25 % low at the slowest corner.
     - The idle and tone benches also run with the extracted reference
       supplying IB at all nine corners, in rows of the project's own, and
       the centre-frequency budget of the slowest corner is met with the
       lowest reference current. Not built yet.
   * - 3
     - The CI budget gives the 720 offset runs no simulation time beyond 5 s
       of model loading each.
     - Its premise does not hold for signoff's runs, which load the models
       in 0.19 s (section 2, finding 1). The offset transients themselves
       are not measured until the modulator exists, so the offset bench's
       share of the budget stands as a pending row, and the offset fault
       runs at the predicted worst corner only if the measured total needs
       it.

5. Repairs of the first landing
-------------------------------

A review of the first landing found seven faults in the tool's code. The
table below names the repair of each and the test or run that shows it.
Every test named here runs in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Item
     - Fault
     - Repair
     - Test or run
   * - 1
     - ``nilwatt bench`` copied signoff's bench runner.
     - The runner and the subcommand are gone. ``make bench`` calls
       ``signoff sim`` on the schematic without mismatch samples, and
       ``spice.run`` stays for the project's own decks.
     - ``test_bad_argument`` with ``bench`` as an unknown subcommand, and
       ``make`` in a fresh copy of the tree, which printed the bench's
       figures through ``signoff sim``.
   * - 2
     - Tests walked nets against the netlist and asserted spec rows.
     - The net walks of the assembler and the netlist comparisons of the
       comparator's generator are removed, as are the sweep table's row
       test and the row asserts of the real bench run. The router keeps
       its tests of tracks, columns and nets kept apart.
     - ``test_real_run_agrees_with_the_decks_own_trip_points``, which now
       holds the post script's H to the deck's own trip points through
       ``signoff sim`` and asserts no row.
   * - 3
     - ``nilwatt budget`` passed on a missing report check, a missing run
       folder or a fault without runs.
     - The tally fails when the report and the run folders disagree, when
       a bench or fault has no runs, when a log has no time and when a cost
       line does not parse. A command fault counts the core-minutes that
       its command prints.
     - ``test_spec_check_without_folder``,
       ``test_spec_folder_without_check``, ``test_bench_without_runs``,
       ``test_fault_without_runs_or_command``,
       ``test_command_fault_counts_printed_cost`` and
       ``test_garbled_cost_line`` in the budget tests.
   * - 4
     - Each cell was written twice, and the bench timing three times.
       ``nilwatt emit`` needed the kit.
     - One table a cell in ``design/cells`` holds the ports, devices, nets,
       size entries and matched groups, and both the netlist template and
       the layout generator read it. The generator lives in a module of its
       own. The post script reads the triangle's hold and peak from v(vid),
       so the timing stands in the deck alone. Only ``layout`` and
       ``characterise`` load the kit.
     - The emitted netlist came out unchanged byte for byte and the layout
       unchanged layer by layer, in the run of this repair;
       ``test_emit_needs_no_kit``, ``test_layout_without_a_cell_table``,
       ``test_known_figures`` on a synthetic run with a timing of its own,
       and ``test_unreadable_file_fails[cut-short]``.
   * - 5
     - The sweep rewrote its table as failed when it could not run, and the
       crossings applied a tt-only row at every crossing.
     - The sweep runs each point through ``signoff sim``, stops at the first
       failed run and writes its table once every run has finished. The
       crossings are judged by signoff through a second configuration,
       ``signoff/adsm_crossings.toml``, run by ``make crossings``, and
       ``design/crossings.py`` only tabulates what signoff printed.
     - ``test_failed_run_leaves_the_table_untouched``,
       ``test_limits_just_inside_and_past``,
       ``test_worst_corner_in_both_orders`` and
       ``test_crossing_value_just_past_each_limit``, and one run of
       ``make crossings``, whose misses stand in ``signoff/pending``.
   * - 6
     - The review table named the current rows as cover for finding 2.
     - Finding 2 now says what the current rows cover and what they miss,
       and the pending row of the window check names ss_cold_low and
       ff_hot_high.
     - Section 2 of this table and the row
       ``nilwatt:sizing:corner_windows``.
   * - 7
     - The README's first command failed on a fresh clone.
     - The Makefile makes ``.venv`` on first use and runs every step with
       it, with its bin first on PATH for signoff's post scripts.
       ``.ci/run`` keeps its tool checks and Debian step and calls
       ``make test``.
     - ``make`` in a fresh copy of the tree with an empty HOME and a PATH of
       ``/usr/local/bin:/usr/bin:/bin``, once with Python 3.11 and once with
       the machine's Python 3.13.

6. Repairs of the landed layout
-------------------------------

A review of the landed comparator layout found three faults. The table
below names the repair of each and the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Item
     - Fault
     - Repair
     - Test or run
   * - 1
     - Only M15 and M16 were drawn in common centroid, and no nfet or pfet
       row had a dummy.
     - A placer of the project's own, ``parts.common_centroid``, draws any
       number of devices in one row or an even number of rows about one
       centre, and ``parts.dummy_border`` rings an array with dummy parts.
       The servo's nfets M17 and M19 share a two-row array, its mirrors M20
       and M21 another, and MKA and MKB sit in one row with MIB at its
       centre. Every part of these arrays, of the input arrays and of the
       load and output stage ends in a dummy finger at each side. The
       redesigned comparator draws the load M22 and M23 in a four-row
       common-centroid array, and M18 and MU in one-row arrays of their
       own, so no matched pair is mirrored any more.
     - ``test_common_centroid_puts_every_device_on_the_centre``,
       ``test_common_centroid_refuses`` and
       ``test_dummy_border_around_an_array``, and the layout report of
       ``nilwatt layout``, which now finds the eight arrays in order and
       balanced with end dummies 0.8 um from their outer gates, and
       ``test_every_matched_array_declared_as_placed``. The extracted
       comparator meets its 10 mV delay row at every corner with the load
       in common centroid (section 7).
   * - 2
     - The ring-and-dummy check read the generator's database and refused a
       GDS.
     - The check reads each written GDS with klayout.db (n-wells, p+ tap
       rings, gates as poly over diffusion) and the declaration that the
       layout step writes beside it, and ``nilwatt layout`` runs it on every
       GDS of ``build/gds`` and fails on a flag.
     - ``test_removed_ring_is_flagged``,
       ``test_ring_open_on_one_side_is_flagged`` and
       ``test_removed_end_dummy_is_flagged`` on planted copies of the built
       GDS, ``test_comparator_passes`` on the clean one, and
       ``test_layout_command_fails_on_a_planted_gds``.
   * - 3
     - The n-well junction of the bulk-driven inputs was in no netlist.
     - The layout step writes the well area and perimeter of each
       bulk-driven input, signoff compares the committed copy with the one
       just built, and the comparator bench places the kit's n-well diode
       on each input at schematic and extracted runs alike, with the
       model's capacitance multipliers at zero because extraction already
       gives the well's capacitance.
     - ``test_hand_leakage_of_the_review_point`` and
       ``test_bench_diodes_leak_the_hand_value`` (9.2 pA at 746 um2,
       446 um, 85 C and 0.5 V reverse), the rebuilt check of the signoff
       run, and the well rows of the comparator at every corner.

7. Review of the redesigned comparator
--------------------------------------

The redesigned comparator was read by one reviewer who had no part in it
and was given only the locked specification, the comparator's rows and the
cell's device table, sizes and netlist. The reviewer ran ngspice decks of
their own on the schematic, at the sizes before the last change of the
servo mirrors and MK, and drew mismatch from the kit's mismatch sections.
The table below gives each finding and what the design now does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 56

   * - Finding
     - Failing case
     - Severity
     - Answer
   * - 1
     - The gate servo rails at ss_cold_low, with GA 16.5 mV above ground,
       and at both ff hot corners, with GA 11 mV below VDD, so the bias
       stops following IB there and the boost is lost.
     - high
     - Confirmed, and it is a range limit of the kit rather than a sizing
       slip. ``nilwatt size`` prints the same misses, and they stand in the
       row ``nilwatt:sizing:corner_windows``. The comparator's section 5
       gives the numbers.
   * - 2
     - H leaves 5 to 15 mV on mismatch samples at ss_cold_low and
       ff_hot_high.
     - high
     - Confirmed on the extracted netlist. The binding mismatch row stands
       in ``signoff/pending`` with its figures.
   * - 3
     - M16 has 75 mV across it at ss_cold_low, and M15 91 mV.
     - medium
     - M17 was widened to eight fingers a part, which lowers NA. The window
       table of ``nilwatt size`` holds M15 and M16 inside 4 UT there.
   * - 4
     - The input well current nears 50 pA with the inputs 0.15 V below VDD
       at hot corners.
     - medium
     - The extracted common-mode rows give at most 41 pA there, within
       the 50 pA row.
   * - 5
     - The comparator's offset was 14.4 mV sigma at tt.
     - medium
     - The servo mirrors M20 and M21 are four times their former area,
       which halved the offset. What remains is the term of the offset
       budget, and the integrator's pending row carries the DC gain it
       needs.
   * - 6
     - A seed set in a .spiceinit did not repeat the mismatch samples of
       the reviewer's decks.
     - medium
     - The project's samples are drawn by signoff, which sets the seeds of
       its own runs. The reviewer's decks were not the project's.
   * - 7
     - MK was drawn at L 8 um beside an MIB of L 4 um, so it was no copy
       of it.
     - low
     - MK now takes MIB's 1 by 4 um finger, and MIB has eight of them.
   * - 8
     - Three of twenty samples passed 55 nA at tt.
     - low
     - MK's copy of IB is now a quarter of it as drawn, and the tt current
       fell to about 38 nA. The current rows judge the nominal cell only.

8. Repairs of the second landing
--------------------------------

A review of the second landing read the code against the project's rules,
ran the commands on bad inputs and ran CI on a clean clone beside other
simulation work. Its cases are findings 15 to 19 of the design review of
the drawn cells. The table below names the repair of each and the tests or
runs that cover it. The tests of the design numbers and of the import order
fail on the tree before the repair. The other tests import the new reader,
which that tree lacks, so they fail there at import, and ``nilwatt size``
given a missing run folder exits 0 on that tree where it now exits 2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 36 30

   * - Finding
     - Failing case
     - Repair
     - Test or run
   * - 15
     - CI failed on a loaded machine, since the budget judged seconds.
     - ``nilwatt budget`` holds the runs of each bench and fault and the
       data rows of each run to ``signoff/budget.toml``, which allocates
       what each row asks for and reserves the groups of the architecture's
       section 7.6 that are not built. The measured core-minutes are
       printed and gate nothing. The planned total of 147 core-minutes is
       above 100 and stands in ``nilwatt:budget:planned``.
     - ``test_doubled_times_pass``, ``test_one_run_more_than_allocated``,
       ``test_one_fault_run_more_than_allocated``,
       ``test_one_data_row_more_than_allocated`` and the missing and
       garbled report, allocation and open-item cases of
       ``tests/test_budget.py``.
   * - 16
     - The crossing tables parsed limits out of signoff's words and judged
       each value again.
     - The tables quote signoff's status and text for each row and corner
       and its value from ``values.csv``, and parse no limit.
     - ``tests/test_crossings.py`` on a fixture report with one failing
       row.
   * - 17
     - Commands ended well on bad input, a failing compare rewrote its
       page, a run folder without its report read as a ``signoff sim``
       folder, and an integrator supply outside its allocation left the exit
       code at 0.
     - One reader, ``nilwatt.results``, reads every report, values file
       and open-item list and fails on each damage with one line. A folder
       that holds the folders of a run but no report is refused. Design
       numbers must be finite positive TOML numbers. ``nilwatt compare``
       writes its page only when it passes, ``nilwatt size`` writes the
       design point last, and a supply outside its allocation fails unless
       ``nilwatt:sizing:integrator_budget`` lists it.
     - ``test_missing_or_garbled_run_fails``,
       ``test_run_without_its_report_is_not_a_sim_folder``,
       ``test_design_numbers_are_finite_positive_numbers``,
       ``test_failing_compare_leaves_the_page``,
       ``test_budget_against_the_open_items``,
       ``test_size_without_a_run_fails`` and the damaged-run cases of
       ``tests/test_sizing.py``. ``test_package_imports_run_downward``
       holds the module order that keeps one reader.
   * - 18
     - eq. 24 was compared at fo = fs/500 with no delay and the first edge
       on a sampler tick.
     - The synthetic modulator runs with a comparator delay of a third of
       the ramp term, at fo of 2.0067 kHz, with its first edge drawn from a
       fixed seed within a tick. The engine carries eq. 24 as printed and
       with the derived 3/8, and the comparison judges the derived form.
     - The ``snr_digital`` row of ``nilwatt compare`` and the tests of the
       delayed loop in ``tests/test_equations.py``.
   * - 19
     - m, the common-mode loop and the settling time were printed beside
       no judged figure.
     - ``nilwatt compare`` holds each kind of figure that ``nilwatt size``
       prints to ngspice at one point. H, its sigma, the ramp delay, the
       comparator's current, Gm, the offset sigma, the output level, the
       integrator's current, the settling time and the area are read from
       the signoff run. m, the loop's unity gain and phase margin and one
       |VDS| of the window table come from a deck of the compare command
       that breaks the common-mode loop at the sense wells.
     - The rows of ``doc/compare.rst``. The ramp delay and the area miss
       and stand in ``signoff/pending`` with their figures.

9. The integrator in the loop
-----------------------------

Findings 11 to 13 of the design review of the drawn cells judge the
integrator where the loop puts it. The table below gives what the work on
the integrator's output node answers and what stays open. The figures are
those of the signoff run of ``make test`` on the extracted netlist, unless
a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 36 30

   * - Finding
     - Failing case
     - Answer
     - Test or run
   * - 11
     - The gain row held the outputs 0.125 V below VDD, where the loop
       puts them 0.08 V below VDD at the ff hot corners.
     - The in-loop bench frees the outputs on C1 with the DAC's currents
       and reads the gain at the input that nulls the output. It confirms
       the finding, 5.75 at ff_hot_low and 6.42 at ff_hot_high, and the
       gain holds 16.8 or more at the seven other corners. Open.
     - ``integrator_gain_loop`` and ``integrator_gain_mismatch``, both in
       ``signoff/pending``, with three attempts recorded in
       ``signoff/attempts``.
   * - 12
     - Mismatch spread the level 0.073 to 0.160 V below VDD at tt.
     - The bias copies and the loops' mirrors, which set most of the
       spread, take 2 by 8 um fingers. ``nilwatt size`` predicts the
       level's sigma from AV in its own model, 10.5 mV at tt, beside 9.8 mV
       from twenty samples.
     - ``integrator_level_mismatch``, met at tt, ss_cold_low and
       ff_hot_high, and the ``integrator_level_sigma`` row of
       ``nilwatt compare``.
   * - 13
     - The paper's DAC form does not fit an output 0.08 V below VDD.
     - The DAC form is a never-switched pfet source of IB on each output
       beside a sink of 2 IB steered between them, applied by ideal
       sources in the in-loop bench until the DAC is drawn.
     - The in-loop bench's level in each DAC state, which moves by under
       0.08 mV. The drawn DAC waits for its own cell.

A reviewer who had no part in the cell and was given only the
specification, the architecture and the integrator's netlist, sizes and
wells worked the output node through tt, ss_cold_low and ff_hot_high with
decks of their own and sixteen fixed-seed samples. The table below gives
each finding and what the design does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - Finding
     - Failing case
     - Severity
     - Answer
   * - R1
     - The in-loop gain is 6.50 at ff_hot_high, 5.41 to 9.16 over the
       samples, with M6A 78 mV from VDD and 75 MOhm.
     - high
     - Confirmed by the rows above and open.
   * - R2
     - The bias loops lose their range at both ends. At ff_hot_high MPY and
       MPX keep about 20 mV across them, the replicas carry nearly twice
       their copies of IB and M10 works as a diode at 31 mV. At ss_cold_low
       MKY, MKX and MK3 keep 43 to 67 mV.
     - high
     - Tried on the schematic with ``signoff sim integrator_loop``. Halving
       the headers MH1 and MHS dropped the ff hot gain to 2.5 to 2.8.
       Doubling them raised it to 10.4 and 11.3, still short of 15. Four
       times raised it to 12.9 and 13.9, but Gm rose to 183 to 197 nS at
       the ff hot corners, past its 140 nS row, the supply to about
       160 nA, and the drawn cell to 202000 um2. No header size was kept. The range of the loops at 0.40 V
       is the limit that the next design of the output node must lift.
   * - R3
     - The common-mode feedback has 3.3 dB of loop gain at ff_hot_high,
       so the level moves 28 to 36 mV for each nA of imbalance between the
       DAC's source and sink.
     - medium
     - Open for the DAC. Driving the never-switched pfet source from GP,
       so that the feedback absorbs its error, is the form to try first
       when the DAC is drawn.
   * - R4
     - The common-mode loop settles in 2.5 to 8.5 ms.
     - low
     - Within the 10 ms row. The start-up bench is to allow for it.
   * - R5
     - Junctions on the output node are up to 0.19 V forward, and at
       ss_hot_low the wells of M7A and M6A take 11 and 27.5 pA.
     - low
     - Within the 50 pA of the well rows. The well rows of the inputs do
       not yet cover the output node's wells.

10. Corrections to the datasheets
---------------------------------

The table below gives the statements of the comparator and integrator
datasheets that would have led a user astray, and what they say now.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Statement
     - Correction
   * - OUTN as OUTP's complement, an inputs' common mode free of VDD, and
       A of 50 mV.
     - The sampled output steers the DAC, the common mode follows VDD, A
       is 0.8 IB/Gm, and PSRR stays pending at ss_cold_low.
