Design review findings
======================

This is the project's own table of the faults found in the plan before design work began. The
first ten come from the design review of the plan. Cases R1 to R4 come from a second review of
the plan and the specification, in which nothing was simulated, and findings 11 to 15 from the
review of the changed plan. For each we give the failing
case in short, how severe it is, the fix or the reason for none, and the test or run that covers
it. Where the part is not built yet, the row names the pending row in ``signoff/pending`` that
holds it open.

Severity is *high* where the fault would make a signed-off figure wrong or stop CI, *medium*
where it would distort a reported figure or hide a fault, and *low* where it costs resolution
only.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 34

   * - no.
     - failing case
     - severity
     - fix
     - test or run, and status
   * - 1
     - The slow library would have stated the typical corner's 1.2 V and 25 C, which signoff's
       liberty check compares with the corner.
     - high
     - Units and thresholds come from the kit's typical header; ``nom_voltage``,
       ``nom_temperature``, ``operating_conditions`` and ``default_operating_conditions`` are the
       corner's own (``ipora/cells/liberty.py``).
     - ``tests/test_liberty.py::test_slow_header_states_its_own_corner`` writes the ss header and
       reads back 1.08 V and 125 C. ``signoff run signoff/ipora.toml`` judges the libraries of
       all three kit corners, whose headers state their own supply and temperature.
   * - 2
     - Characterisation and constraints did not fit the CI budget.
     - high
     - Side states are screened at the four grid corners, refinement checks a fixed number of
       midpoints per table, and the run is bounded by ``budget_edges`` in ``config/ci.toml``,
       counted in measured edges.
     - ``reports/characterisation-cost.md`` gives edges and core-seconds per cell and corner from
       the runs. ``tests/test_characterize.py::test_budget_is_counted_in_edges`` holds the bound. The
       five cells at the three kit corners took 175 core-minutes, so the CI sample leaves out
       sg13g2_sdfbbp_1, which ``make sweep`` characterises (``plan:part:ci-sample``). Constraints
       and the other corners are not built yet: ``plan:part:constraints``, ``plan:part:sweep``.
   * - 3
     - Resistive lines reach 1.46 pF, far past the kit's last load of 300 fF, so every Ceff lookup
       would have extrapolated.
     - high
     - The load index gains 0.6, 1.0 and 1.5 pF, ``max_capacitance`` is the largest load, and
       ``Table.lookup`` raises outside its index.
     - ``tests/test_table.py`` asks past the last index point of each axis and fails.
       ``tests/test_liberty.py::test_committed_sample_reaches_1p5_pf`` reads the committed sample.
       ``ipora/nets/ceff.py`` looks up only inside the written index, and
       ``tests/test_ceff.py::test_load_outside_the_table_propagates`` shows an out-of-index error
       reaching the caller. The fault ``ceff_at_ctotal`` looks every delay up at Ctotal and is
       caught by the Ceff delay row of the fault bench, on resistive_line_01. The Ceff rows of the
       driver benches that still miss are listed as ``plan:part:miss-ROW``.
   * - 4
     - Sink pin capacitance in the SPEF would be counted again by OpenSTA.
     - medium
     - The SPEF holds wire R and C only (``ipora/nets/cases.py``). OpenSTA adds the pin capacitance
       from the Liberty, and our engines add the same value at each sink.
     - ``tests/test_read_check.py`` has OpenSTA read every net of ``tests/cases`` with no warning,
       and on branching_tree_01 (11 sinks) its total load equals the SPEF's 601.939 fF plus
       11 D pins of the tt sample within 0.001 fF. The comparison of our engines with
       ``report_dcalc`` is not built yet: ``plan:part:opensta-comparison``.
   * - 5
     - OpenSTA applies no temperature coefficient to SPEF resistance.
     - medium
     - A SPEF per corner with resistance scaled to the corner's temperature.
     - ``ipora spef --corner`` writes it (``ipora/nets/wires.py``). ``tests/test_wires.py`` has
       OpenSTA read the file of single_rc_00 at ss_1p08V_125C with no warning, and its
       ``dmp_ceff_elmore`` wire delay over the nominal file's is the resistance ratio 1.343525
       within 0.3 percent. The routed gcd SPEF has no coordinates, so its resistors stay at
       nominal: ``plan:part:routed-wire-layers``.
   * - 6
     - The pi reduction divides zero by zero on a lumped net.
     - medium
     - Below a relative threshold on y2 the pi model is the lumped capacitance.
     - ``ipora/nets/ceff.py`` treats a net as lumped where ``|y2|`` is at most 1e-6 of y1 times the
       driver's output time constant, Ctotal times the least delay slope of the driver's edges
       in our Liberty. ``tests/test_ceff.py`` holds the lumped net, lines just either side of the
       bound, the same line lumped for one driver and not for a stronger one, a line whose y3
       underflows, and Ceff below Ctotal on a line just past the bound.
   * - 7
     - Output and stage-input voltages overshoot the rails on fast edges, outside a table swept
       from 0 to VDD.
     - medium
     - Both axes of the driver current table are swept from -0.2 V to VDD + 0.2 V in 49 points
       (``ipora/run/decks/driver_dc.sp``), and a lookup outside is an error. The playback refuses a
       V(in) outside the table and checks that V(out) stayed inside it, because XSPICE
       ``table2d`` holds its edge value outside its grid without an error.
     - ``tests/test_driver.py::test_lookup_outside_the_sweep_fails`` and
       ``test_table_against_operating_point``. The driver bench runs at ff_1p32V_m40C in every
       ``signoff run``, so the fast-corner playback is held inside the table there.
   * - 8
     - A TC1 reader with the wrong sign would also feed the reference deck, so the fault would
       pass.
     - medium
     - The reference deck takes ``tc1`` from ``REFERENCE_TC1_PPM`` in
       ``ipora/benches/bench_points.py``, copied from section 2.13, and the reader is held to that
       constant separately.
     - ``tests/test_bench_points.py::test_reference_tc1_is_the_specification_table`` holds the
       reader to the constant, and ``tests/test_wires.py`` checks the hand calculation (Metal1 at
       125 C is 1.33371 times its value at 300 K). The faults ``wire_tc1_sign`` (the scaling) and
       ``wire_tc1_reader_sign`` (the reader) each name the row
       ``solver_fault_dfrbpq_1_q_wire_t_delay``, which both must fail in ``signoff run``.
   * - 9
     - A cell left out at one corner would break the studies and let the worst-corner report
       pick a worst among the remaining corners.
     - medium
     - A cell, arc or corner that misses its bound is left out of the written library and listed
       by name with its measured error. ``ipora pending`` fails CI if an accuracy gate is listed.
     - ``tests/test_pending.py`` covers the gate rule. ``left_out`` in the settings keeps a
       missed cell out of a corner's library. ``ipora report worst-corner`` names every corner
       that ``signoff/pending`` keeps out, or whose library lacks the cell, and
       ``tests/test_worst_corner.py`` holds a report with one corner missing, which names it and
       picks no worst without saying so.
   * - 10
     - The crossover was bisected to 0.13 mV while the definition supports about 2 mV.
     - low
     - Eight bisection steps per edge after a coarse scan that rejects a bracket with no sign
       change or more than one.
     - ``make crossover-ci`` runs sg13g2_dfrbpq_1 Q rise at tt in CI, and
       ``tests/test_crossover.py`` fails a made-up curve with two sign changes and one with none.
       ``reports/crossover.md`` holds all five cells, three sections and every edge.
   * - R1
     - Setup, hold and recovery found by capture alone converge where clock-to-Q has grown
       steeply, so a path at zero slack starts the next stage late.
     - high
     - A trial is to pass only if the state is held and the clock-to-output delay stays within a
       stated push-out of its relaxed value, with a test at the written limit.
     - Not built yet. The rule stands in ``plan:part:constraints``.
   * - R2
     - The plan's arc table gave RESET_B to Q_N as ``clear``. Reset makes Q_N rise, so the arc is
       a ``preset`` arc, negative unate. The case held for the plan.
     - high
     - Fixed in the writer: the reset arc to an inverted output is ``preset`` with
       ``negative_unate`` and holds ``cell_rise`` and ``rise_transition`` only.
     - ``tests/test_characterize.py::test_reset_clears_q_and_presets_q_n`` shows Q falling and Q_N
       rising in ngspice. ``tests/test_liberty.py::test_reset_arcs_name_the_output_edge`` reads the
       groups back, and ``tests/test_liberty.py::test_opensta_reports_the_reset_edges`` has
       OpenSTA report RESET_B falling to Q falling and to Q_N rising. SET_B to Q_N of
       sg13g2_sdfbbp_1 is ``clear`` and falls
       (``tests/test_arcs.py::test_scan_flop_async_arcs_name_the_output_edge``,
       ``tests/test_liberty.py::test_scan_flop_group_reads_back``).
   * - R3
     - The sink-delay bound applies to clock-to-Q plus net delay, so a solver that swaps two
       sinks can pass.
     - high
     - A second row is to compare the net delay from driver output to each sink with ngspice at
       5 percent or 2 ps of that net delay alone.
     - Built. The driver bench compares the net delay from the driver pin to each sink with
       ngspice at 5 percent of the net delay or 2 ps (``solver_net_delay_ratio``, gating at the
       three kit corners), and a fault bench on resistive_line_01 and branching_tree_02 catches the
       deliberate bug ``sinks_swapped`` by that row (``signoff run``, faults).
       ``tests/test_solver_check.py`` applies the patch to a copy and checks the reversed sinks.
   * - R4
     - The moment engine's slew is that of a step at the root, zero on a lumped net, and is never
       compared with ngspice.
     - medium
     - The sink slew is to combine the step estimate with the driver's output slew at the same
       thresholds, and a row is to compare it with ngspice.
     - Elmore delay, the second moment and the step estimate are built and held to the worked
       example, to sympy and to an ngspice step response (``tests/test_moments.py``,
       ``tests/test_moments.py``). The driver bench combines the Liberty transition with
       the 20 to 80 percent step estimate as a root sum of squares and compares it, with the
       moment engine's delay, against ngspice's 20 to 80 percent time at every sink of the sample
       nets; the worst and median errors are stretch rows (reports/solver.md).

Review of the changed plan
--------------------------

A second review of the changed plan, in which nothing was simulated, reported five faults. Each
fix is in the plan, and the table below gives the test or run that covers it, or the pending row
of the part not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 34

   * - no.
     - failing case
     - severity
     - fix
     - test or run, and status
   * - 11
     - The CI budget did not close. Constraint bisection to 2 ps needed about 1,000 runs against
       200, each fault that named a study row repeated that study's reference runs at three
       corners, and the playbacks had no budget row. At the 86 percent core use of the last
       two-core run even the plan's own total took about 61 minutes.
     - high
     - Constraint runs are counted from the kit's templates with seeded brackets, every fault
       runs a small bench of its own, the playbacks have budget rows, and the CI sample is sized
       by the measured two-core wall time, at most 50 minutes.
     - The two-core ``.ci/run`` (``taskset -c 0,1``, clean clone, empty HOME) of
       commit 3d5a5dd took 33.8 minutes: 1.8 for the installation, the pending list and the unit
       tests, 25.7 for the characterisation of the four-cell sample, and 6.3 for ``signoff run``,
       in which the three driver benches and the fault bench ran beside the arcs check at the
       three kit corners. Each driver bench holds its ngspice runs to a budget row (72, the
       count that its points need; 11 for the fault bench), and the fault ``sinks_swapped`` runs
       the fault bench alone. sg13g2_sdfbbp_1 stays out of the sample
       (``plan:part:ci-sample``, with its measured cost). Constraint runs are not built yet
       (``plan:part:constraints``).
   * - 12
     - A driver-model bench row that missed at one corner could be listed as pending and turn
       the verdict into SIGNOFF OPEN, because ``ipora pending`` counted only the arcs and
       reference checks as accuracy gates.
     - high
     - Every ``NAME:spec`` row is an accuracy gate for ``ipora pending``. Benches are to be
       generated from the kept driver models, and a model that misses at any corner loses its
       gating rows at all corners and keeps its figures as stretch rows.
     - ``tests/test_pending.py::test_accuracy_gate_reported`` with ``ipora:spec`` keys.
       ``ipora benches`` generates the driver benches from ``driver_models`` in
       ``config/ci.toml``, and ``tests/test_signoff_rows.py`` shows that a model left out keeps
       only stretch rows while the others keep their gating rows.
   * - 13
     - The moment engine's slew mixed the Liberty's 20 to 80 percent transition with a 10 to 90
       percent step estimate, 25 to 37 percent off on a lumped net before any moment entered.
     - medium
     - The step estimate takes its thresholds as arguments, ``ln(4) * sqrt(2 m2 - m1^2)`` at 20
       and 80 percent, and the engine is to be compared with ngspice's 20 to 80 time.
     - ``tests/test_moments.py::test_single_pole_slew_is_its_10_to_90_time`` holds both factors.
       The driver bench compares the combined slew with ngspice's 20 to 80 percent time, and the
       solver's slew at 10 and 90 percent with 20 and 80 beside it (reports/solver.md).
   * - 14
     - A removal trial has no output edge to time, so the push-out rule did not bind it and the
       bisection settled on the capture boundary.
     - high
     - A trial with no output edge passes only if Q stays within 10 percent of its rail for three
       relaxed clock-to-Q delays after the later edge.
     - Not built yet. The rule stands in ``plan:part:constraints``.
   * - 15
     - With error-controlled stepping the print step no longer sets the time points, so halving
       it would seem to confirm a 2 mV crossover resolution.
     - low
     - The crossover report is to give the shift when ``reltol`` is tightened by ten and the
       largest step halved, and the resolution as the larger of that shift and the bisection
       step.
     - ``reports/crossover.md`` gives the last bracket, the tight-settings shift and the
       resolution for each cell, section and edge, and ``tests/test_crossover.py`` checks that
       the tight runs halve the runs' real largest step in folders of their own. The same two
       variants are the step check of every characterisation run
       (``tests/test_characterize.py::test_step_check_at_the_fast_corner``).

Review of the Ceff plan
-----------------------

A review of the plan for the Ceff ladder found three faults before it was built, in probes of
the plan and of our own references. Each fix is built, and the table gives its test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 34

   * - no.
     - failing case
     - severity
     - fix
     - test or run, and status
   * - 16
     - A single RC has one pole, so the next Padé step is singular on it. Deciding whether to
       grow past the pi computes that step on every resistive net, and in double precision it
       gave C3 = -2.8e-14 fF behind 3.4e18 ohm on single_rc_01 and an infinite C1 on
       single_rc_02, which would have failed both nets at every corner. pi_chain_01 reaches the
       same wall at three sections.
     - high
     - Growth stops at the net's own order (its capacitive nodes behind a resistor, zero-ohm
       edges merged) and where the scaled Hankel pivot falls below 1e-10 of its scale, since
       the ladder before that step is exact.
     - ``tests/test_ceff.py``: ``test_single_rc_stays_one_section_behind_a_strong_driver``,
       ``test_two_section_chain_stops_at_two_behind_a_strong_driver``,
       ``test_zero_farad_via_node_has_one_pole_fewer``,
       ``test_hankel_pivot_just_either_side_of_its_floor`` and
       ``test_hankel_pivots_of_a_net_past_its_order_vanish``. In the spec run named on the
       design page the single-RC and pi-chain nets end at one and two sections at every corner.
   * - 17
     - The ladder was defined two ways, a fixed pi in front and n sections matching 2n + 1
       moments. Behind a fixed pi the remainder's y2 and y3 are exactly zero, so the loop would
       stop at the pi and keep its 8.0 and 5.3 percent misses on resistive_line_04.
     - high
     - The n-section ladder is the continued-fraction realisation of the [n/n] Padé
       approximant of Y(s)/s, every element recomputed at each order. Only the one-section
       ladder equals the pi, which keeps its own function.
     - ``tests/test_ceff.py::test_two_section_ladder_of_resistive_line_04_reproduces_five_moments``
       (y1 to y5 to 1e-9), ``test_higher_ladders_of_resistive_line_04_reproduce_their_moments``,
       and ``tests/test_ceff.py``, where the pi misses behind 760 ohm in ngspice and the
       ladder that the loop picks holds. The ladder delay rows of the driver benches gate at
       every kit corner, worst ratio 0.030.
   * - 18
     - The plan said that sg13g2_dfrbp_2 Q is faster with Q_N at 1 fF. It is slower, so our
       equal-load tables are optimistic when Q_N is open, and the README would have said the
       opposite to a design team.
     - high
     - The Ceff and ladder references load the other output with a copy of the net, the bench
       prints the signed offset (table minus the cell with the other output at 1 fF) per corner
       and edge, and the README states it with its sign as a margin.
     - ``tests/test_ceff_check.py::test_offset_figures_are_table_minus_cell``. In the spec run
       named on the design page the Q offset on lumped_01 is negative at every kit corner
       (-9.7 to -29.8 ps). The Q_N offset is positive at ss_1p08V_125C (+0.2 ps rise, +0.3 ps
       fall), where Q's load barely moves Q_N.

Review of extracted SPEF
------------------------

The same review found one fault in the plan for routed nets. Its fix is built, and building it
found a second one in our own load model.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 34

   * - no.
     - failing case
     - severity
     - fix
     - test or run, and status
   * - 19
     - In a routed gcd a register's Q feeds logic inputs of 2.3 to 5.8 fF, not 1.72 fF D pins.
       Loading them as D pins puts 5.2 fF where 13.7 fF sit, about 11 percent of the delay,
       and OpenSTA, loading them from the kit's Liberty, would show our error as its own.
     - high
     - Each sink's cell and pin come from the SPEF's ``*D`` entry. The reference drives the
       receiver's transistor netlist, our engines load the pin from our own charge deck, and
       the capacitance that OpenSTA uses is printed beside its errors. The receivers are read
       from a copy of the kit's Liberty that holds them alone, before ours, so the driver is
       timed with our library.
     - ``tests/test_dcalc.py::test_gcd_net_total_load_is_the_spef_total_plus_the_printed_pin_capacitances``
       and ``test_driver_binds_to_our_library_beside_the_kits_receiver_cells``. Four gcd nets
       are in the gated sample of sg13g2_dfrbpq_1 Q at every kit corner (design page, "Routed
       nets and their receivers").
   * - own
     - With each receiver pin at its charge over the whole swing, our solver, moment engine and
       Ceff were 4 to 6 percent slow on every gcd net, and a flat ramp in the charge deck left
       the solver 5 to 7 percent fast on the falling 10 to 90 percent slew.
     - high
     - The charge deck drives the pin through a net and reads its charge in ten bands of the
       swing at five slews. The solver steps each sink's capacitance through the bands at the
       sink's own slew, and Ceff, the ladder and the moment engine take the charge up to 50
       percent.
     - ``tests/test_transient.py::test_three_bands_against_hand_calculation``,
       ``tests/test_receivers.py::test_charge_deck_reads_a_plain_capacitor_in_every_band`` and
       the solver rows of the driver bench on the gcd nets (worst slew error 4.30 percent).

Review of the landing up to commit b0cf172
------------------------------------------

A review of what had landed ran a clean clone, ran the net commands on a routed design that the
project had not seen, and read the import graph. Its findings are fixed, and the table gives the
test of each. Three more rows come from a random draw of mutants (seed 20261223, one changed
operator, comparison or constant in each copy), which is a score and gates nothing: 20 of 24
were killed, and the three that changed behaviour unseen now each have a test.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 34

   * - no.
     - failing case
     - severity
     - fix
     - test or run, and status
   * - 20
     - ``ipora/`` held 33 modules side by side, the driver bench 1,559 lines of eight jobs, the
       two report modules imported each other, and the SPEF parse was one function of 283
       lines. A newcomer could not see where a new engine or study goes.
     - medium
     - The package is laid out by stage (design page, "Package layout"), the driver bench is
       split into its jobs, the shared report reading has a module of its own, and the SPEF
       reader has one function per section. The move changed no bound, figure or check.
     - ``tests/test_layers.py``, which also fails on a planted upward import in a copy of the
       package. ``signoff run signoff/ipora.toml`` gives the same figures before and after the
       move (closing note of the issue).
   * - 21
     - ``ipora solve --net`` on a routed block added 0 fF at each of seven logic-input sinks,
       while ``ipora dcalc`` let OpenSTA load them from Liberty: 26.2 fF of wire and 26.4 fF of
       pins, so our load was short by half.
     - high
     - ``moments``, ``solve`` and ``ceff`` load every sink by one rule (``ipora/nets/loads.py``):
       a ``*D`` pin from our charge deck at the corner, kept under ``build/pin_caps/``, any other
       sink as the D pin of sg13g2_dfrbpq_1. Each prints its per-sink value and source, and
       ``dcalc`` prints OpenSTA's value beside ours.
     - ``tests/test_cli.py`` runs the three commands on the gcd net ``_029_`` and holds their
       lines equal and the total to a hand sum within 0.01 fF; ``tests/test_loads.py`` covers a
       made-up cell, the override and kept files that are missing or garbled.
   * - 22
     - ``ipora report worst-corner`` said "not included: none" while the eight corners of the
       typical section were not given, and picked a worst among the rest.
     - medium
     - The corners come from the sweep configurations, and every configured corner without a
       library is named as not included, in each cell's line and in the report's first line.
     - ``tests/test_worst_corner.py::test_a_configured_corner_without_a_library_is_named`` and
       the case of the review itself through the command.
   * - 23
     - ``ipora ceff`` before ``make run`` said only that a glob matched no file.
     - low
     - ``ceff`` and ``dcalc`` name what is missing, ``make run`` and ``--lib FILE``; a missing
       ``--lib`` fails with its path.
     - ``tests/test_cli.py``.
   * - 24
     - A clean-clone ``.ci/run`` without ``FLOW_HOME`` failed two unit tests, and the README
       named no such need.
     - low
     - ``.ci/run`` checks ``PDK_ROOT`` and ``FLOW_HOME`` and the flow's technology LEF before it
       installs anything, and the README lists the flow among the tools.
     - ``.ci/run`` on a clean clone with ``FLOW_HOME`` unset stops at once with its message
       (closing note of the issue).
   * - 25
     - The latch drives Q through its GATE arc and through its D arc, whose stage input waveforms
       differ, and a model recorded on GATE alone would have been played back for both.
     - medium
     - The latch has a model and a bench on each arc (``sg13g2_dlhq_1/Q/GATE`` and
       ``sg13g2_dlhq_1/Q/D``), each with its own rows, reference decks and Liberty tables, and
       OpenSTA times the D arc with the enable held high.
     - ``tests/test_driver.py`` reads the two recording decks and finds each switching the pin of
       its arc and holding the other, and holds each recording's delay to its Liberty table;
       ``tests/test_dcalc.py::test_latch_data_arc_is_the_d_table_at_the_lumped_load``.
   * - 29
     - The first draft of the layout put ``pending.py`` last, the receivers above the trees that
       they take, and the corner-ratio bench above the study whose reader it called.
     - medium
     - ``pending.py`` sits beside ``kit.py``, the receivers in ``nets/``, and the corner of a
       written library in the Liberty reader, so the corner-ratio bench needs no study.
     - ``tests/test_layers.py``.
   * - own
     - Doubling the factor that scales the step slew that ``moments.table`` prints to ps passed
       every test.
     - medium
     - None needed in the code.
     - ``tests/test_moments.py::test_table_prints_the_step_slew_of_a_single_rc_in_ps`` against
       the closed form ln(9) RC.
   * - own
     - Refusing a pin capacitance of exactly 0 fF in ``moments.node_moments`` passed every test.
     - low
     - None needed in the code.
     - ``tests/test_moments.py::test_zero_pin_capacitance_is_no_extra``.
   * - own
     - An index error in ``worst_corner._parts`` on a pending key of two parts passed every test.
     - low
     - None needed in the code.
     - ``tests/test_worst_corner.py::test_a_pending_key_of_two_parts_has_no_item``.

Found while building
--------------------

Further faults came up in the characterisation runs. All are fixed.

.. list-table::
   :header-rows: 1
   :widths: 30 6 30 34

   * - failing case
     - severity
     - fix
     - test or run
   * - Near the slews where two reset side states of sg13g2_dfrbp_2 trade places as the slowest,
       the RESET_B to Q_N transition of the slowest-delay state jumped between 68 and 85 ps.
       Refinement could not settle it and still missed after three rounds and the final check.
     - high
     - Each table takes its own worst over the side states that screening kept, so the delay and
       the transition are both the largest measured and both continuous.
     - ``tests/test_characterize.py`` (``slowest_rows``). The refinement log of the CI run shows no
       miss left on that arc.
   * - The other output's load moves the measured output's delay. On sg13g2_dfrbp_2 at
       96.6 ps and 23.4 fF on Q, the Q rise delay is 293 ps with 1 fF on Q_N and 272 ps with
       1.5 pF on Q_N.
     - medium
     - Both outputs carry the same load in one run, as the edge budget assumes. signoff's arcs
       check loads both outputs alike: every ``alter`` of ``cload_q`` in its decks under
       ``build/signoff/ipora/models/sg13g2_dfrbp_2`` sets ``cload_q_n`` to the same value (read in
       the run of a clean clone of commit 53e91f6). An earlier version of this row said that the
       check also ran the other output at 1 fF and open; its decks hold no such run.
     - ``signoff run signoff/ipora.toml``, arcs items of sg13g2_dfrbp_2.
   * - At ss_1p08V_125C the output time constant of sg13g2_dlhq_1 at 1.5 pF is 6.7 ns, so the
       fixed settling window of 15 ns per pF left the output 3 percent off its rail when the
       next measured edge started.
     - high
     - A pilot run per arc at the largest load measures the slowest output transition, and the
       settling window is seven time constants of it (``size_settle``). A measured edge fails
       unless its outputs start within 1 percent of the rail.
     - ``tests/test_characterize.py::test_unsettled_output_fails``;
       ``tests/test_characterize.py::test_time_constant_of_a_single_pole`` against RC ln 4.
   * - At ff_1p32V_m40C halving the print step of the first runs moved the Q rise transition of
       sg13g2_dfrbpq_1 at 18.6 ps and 1 fF by 0.59 percent, past 0.5.
     - high
     - The print step grows with the fastest output's time constant from the pilot, from 0.6 ps
       up to 4 ps, and the halving check runs at every corner before a cell is measured.
     - ``tests/test_characterize.py::test_step_check_at_the_fast_corner``; the halving
       record in each cell's report.
   * - Side states of sg13g2_slgcp_1 and sg13g2_sdfbbp_1 that differ by a few femtoseconds took
       turns as the slowest, so up to three identical states were measured over the whole grid.
     - low
     - States whose screened delays agree within 0.05 ps or 0.02 percent at every grid corner
       are one state, and the first stands for the group.
     - ``tests/test_characterize.py::test_screening_resolution`` and
       ``test_screening_keeps_the_slowest_states``.
   * - OpenSTA reads a ``*D_NET`` without a ``*RES`` section as a lumped net whose stated total
       already holds the pin capacitance. A 20 fF net with one D pin gave a total load of
       20.0 fF, where the same net with a 0 ohm resistor to the pin gave 21.7 fF.
     - medium
     - Lumped nets are written with 0 ohm resistors from the driver to each sink, and our reader
       refuses a pin with no resistive path to the driver.
     - ``tests/test_spef.py::test_lumped_net_without_resistors_is_refused``; the OpenSTA read
       check covers the two lumped nets of the sample.
   * - ngspice stopped with a time step too small at the end of a 1.885 ns clock ramp on
       sg13g2_dfrbpq_1 at 1.5 pF.
     - medium
     - Such a run is made once more at 0.9 of its print step; any other failure still fails.
     - ``tests/test_spice.py::test_time_step_too_small_runs_the_finer_deck``.
   * - The Ceff loop drove the pi with a ramp and no resistance, so on the heavy Metal1 lines
       little charge reached the far capacitance by the 50 percent point and Ceff settled low:
       the delay at Ceff was up to 18.9 percent short for sg13g2_dfrbpq_1 Q.
     - high
     - The driver is a ramp behind the table's delay slope at the present Ceff, fitted to the
       table's 20 and 50 percent points into that Ceff (design page, "Effective capacitance and
       the pi model").
     - ``tests/test_ceff.py`` checks the pi's closed-form response against an ODE solution and the
       settled Ceff against the charge that the ODE gives. ``tests/test_ceff.py`` holds Ceff
       on resistive_line_00 within 5 percent of the lumped load that gives ngspice the tree's
       delay. The driver benches give the figures per output and corner.
   * - Constraint tables kept the kit's 4 by 4 index. sg13g2_dfrbpq_1's setup of D rising at tt
       read 54.2 ps between grid points where a direct search needs 65.2 ps.
     - high
     - Constraint tables are refined as the delay tables are.
     - ``signoff`` row ``constraints_dfrbpq_1_error``.
