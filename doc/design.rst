Characterisation design
=======================

We measure every arc of a cell by transient runs of the kit's transistor netlist in ngspice, one
run per grid point and side state, and write the measured values unchanged into Liberty. This
page describes the decks, the side states, the grid and its refinement as built for the five
drivers: the flip-flops sg13g2_dfrbpq_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, the latch
sg13g2_dlhq_1 and the clock gate sg13g2_slgcp_1.

Package layout
--------------

The package is laid out by stage, in the order in which data moves: the kit readers, corners and
the pending list at the top, then ``run/`` (decks, run folders, ngspice and the job list),
``cells/`` (tables, arcs, characterisation, Liberty), ``nets/`` (RC trees, SPEF, the generator,
moments, the solver, Ceff, wire temperature, receivers and the sinks' loads), ``drivers/`` (the
driver model and its playback), ``opensta/``, ``studies/`` (clock-to-Q against temperature and
the crossover), ``benches/`` and ``reports/``, with ``cli.py`` last. A module imports from its own
stage and the stages above it, never from one below, and ``tests/test_layers.py`` reads every
import with ``ast`` and fails on one that points down, which a planted import in a copy of the
package shows.

The driver bench is split into its jobs: ``bench_points.py`` turns a net into bench points,
``reference_decks.py`` writes the transistor-level decks and reads their crossings,
``recordings.py`` builds the driver model at the bench's corner, one module per engine
(``playback_check.py``, ``solver_check.py``, ``moment_check.py``, ``ceff_check.py``,
``opensta_check.py``, ``wire_check.py``) compares it with the reference, ``driver_bench.py`` runs
them, and ``signoff_rows.py`` writes the ``[[bench]]`` and ``[[spec]]`` rows. The SPEF reader has
one function per section of the file. Each module has its own test file, ``tests/test_NAME.py``.

Kit facts
---------

``ipora/kit.py`` reads what the run needs from the kit and nothing else. Pin order and direction
come from the CDL's ``*.PININFO`` lines, and every one of the five drivers is looked up there. A
driver the CDL lacks is dropped and printed, and the run stops unless ``signoff/pending`` holds a
``plan:cell`` row for it. Thresholds, units and the ``TIMING_DELAY_7x7ds1`` index come from the
typical Liberty header, the area from the LEF ``SIZE``, and the function from the kit's Verilog
model and its UDPs. The input of each output's inverter is found by tracing the two devices whose
drain is the output pin. For kit 0.3.0 this gives ``net1`` for Q and ``net5`` for Q_N, which the
run report records.

Decks
-----

Each run folder under ``build/runs/CORNER/CELL/ARC/`` holds the rendered deck, the cell's
``.subckt`` block cut from the kit netlist unchanged (a schematic netlist with no layout
parasitics, so the wiring of the drawn cell is not in our tables), and the kit's ``.spiceinit`` with
``set num_threads=1`` appended. The templates are ``ipora/run/decks/arc.sp`` for delay and slew and
``ipora/run/decks/pin_cap.sp`` for capacitance. All use ``autostop``, which ends a run once its last
measure is taken, and the step control described under "Step control and budget".

The measured input is a full-swing linear ramp of ``slew / 0.6``, so that its 20 to 80 percent
time equals the Liberty index. Edges that only set up a state use the fastest index slew. Every
output carries the same load capacitor.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - deck
     - sequence
     - measured
   * - clock arc
     - RESET_B released, D high, CLK rises (edge 1); CLK falls, D low, CLK rises (edge 2)
     - edge 1: Q rise and Q_N fall; edge 2: Q fall and Q_N rise, each as 50 percent delay and
       20 to 80 percent transition
   * - reset arc
     - RESET_B released, D high, CLK rises so that Q is 1, then CLK and D are set to the side
       state and RESET_B falls
     - Q fall (``clear``) and Q_N rise (``preset``)
   * - capacitance
     - the flip-flop is cleared, the pin rises and falls, and the outputs stay still
     - charge through the pin's source over each edge, over VDD

Every output is checked to sit within 1 percent of its old rail when a measured edge starts, so
a window too short for a slow edge fails the run instead of giving a wrong number. The window
after an edge is the ramp plus 1 ns plus a share proportional to the load. That share comes from
a pilot run per arc at 1.5 pF with a generous window (``pilot_settle_ns_per_pf``): the slowest
output transition there gives the output's time constant, and the window holds
``settle_time_constants`` of them, seven in both settings files. At ss_1p08V_125C this is
31 ns per pF for sg13g2_dfrbpq_1, against 13 ns per pF at ff_1p32V_m40C.

Side states
-----------

Each arc is a set of side states, and each state a pin sequence (``ipora/cells/arcs.py``). The clock
arc of a flip-flop takes every pair of data assignments that make ``next_state`` rise and then
fall, which is one pair for D alone and four for the scan inputs of sg13g2_sdfbbp_1. The clear and
preset arcs take every level of CLK and the data inputs, 4 states on sg13g2_dfrbp_2 and 16 on
sg13g2_sdfbbp_1. The latch has none, and the clock gate takes the three enabled levels of GATE
and SCE.

States are screened at the four corners of the grid. States whose delays agree within 0.05 ps or
0.02 percent at every grid corner are one state electrically, and the first stands for them.
Each remaining state that is slowest for some output at some grid corner is measured over the
whole grid, and every table takes its largest value over those states, point by point. On
sg13g2_dfrbpq_1 one state (CLK high, D low) is slowest everywhere. On sg13g2_dfrbp_2 and
sg13g2_sdfbbp_1 the slowest state of the reset arc changes with slew and load, so two or three
states are measured. The delays of every state at the grid corners are kept in the run report.

Grid and refinement
-------------------

The slew index is the kit's seven points from 18.6 ps to 2.507 ns. The load index is the kit's
seven points from 1 fF to 300 fF with 0.6, 1.0 and 1.5 pF added. ``max_capacitance`` is the last
load and ``max_transition`` on the inputs is the last slew, so no lookup leaves the table.

All tables of one arc share an index, because one run measures them together. Each round checks
two kinds of points by direct runs. The first are the points where the table's own second
differences predict a bilinear error above a quarter of the bound (``refinement_share``). Along
one axis the error at the midpoint of an interval of width h is about h^2/8 times the second
derivative, taken as the larger of the second divided differences at the interval's two ends, and
at the centre of a grid cell the two axes add. Every interval midpoint at every grid line, and
every cell centre, is judged this way, so there is no fixed count. The second kind are the
centres of the cells whose four corners differ in the slowest side state of some delay table,
because the written maximum has a kink where two states trade places, which a coarse grid's
second differences can miss. Where bilinear interpolation misses a direct run by more than
5 percent or 2 ps, the point's slew, load or both join the index and the new rows and columns are
measured. A cell centre adds only the axes that carry at least a quarter of its predicted error,
because the transitions of sg13g2_sdfbbp_1 bend along the load between 1 and 23.4 fF alone, and
adding the slew of every such centre grew its clock arc from 7 to 13 slews. After ``refinement_rounds`` rounds a last set of checks runs, and any miss left is
reported. The check runs never enter a table. Each arc's report gives the points checked in every
round with their predicted share of the bound.

The first sweep's miss
----------------------

The first ``make sweep`` missed at sg13g2_sdfbbp_1, ss_1p08V_125C, CLK to Q_N rise between grid
points: the table gave 614 ps at 57.6 ps and 51.9 fF against 569.2 ps from signoff's ngspice
run. The slowest side state did not change in that cell. The cause was the stimulus. The data
edges that set up the second capture came 0.3 ns before the clock, which at this corner is close
to the scan flop's setup time, so clock-to-Q was pushed out. The push-out was 85 ps at 18.6 ps of
clock slew and fell to 5 ps at 96.6 ps, because a slower clock ramp reaches its 50 percent point
later and leaves the data more time. The table therefore held pushed-out values that bent
sharply along the slew axis, and bilinear interpolation between them gave 614 ps, where the
same state measured 592.8 ps and the settled delay was 568.8 ps.

Every gap after a set-up edge is now 1 ns. With it, all four side states of the clock arc give
the same Q_N rise delay within 0.1 ps at 18.6 ps and 39 fF
(``tests/test_characterize.py::test_scan_flop_side_states_agree_once_the_data_has_settled``). The
bend rule selects both slew midpoints and the centre of that cell on the first sweep's values
(``tests/test_table.py::test_bend_rule_selects_the_point_that_the_first_sweep_missed``), at a
predicted error of 0.33 of the bound. That is why the rule's share is a quarter of the bound,
although a direct run at those points would not have found the miss, because it carried the same
push-out.

Step control and budget
-----------------------

ngspice's truncation-error control sets the time step. Its default charge tolerance,
``chgtol = 1e-14`` C, is about ten times the charge on an internal node of these cells, so with
the defaults the control never limited the step and only a small fixed step kept edges accurate,
also through the long quiescent windows. The decks now use ``method=trap``, ``chgtol=1e-17``,
``trtol=1`` and a ``reltol`` and largest step chosen for each cell and corner, with a print step of
1 ps that no longer bounds the step. ``chgtol=1e-17`` took 0.85 times the time of ``1e-18`` at
the same accuracy.

Before a cell is measured, the step check runs every arc in its first side state at the fastest
grid point (18.6 ps, 1 fF) and the slowest (2.507 ns, 1.5 pF), three times: as set, with half the
largest step, and with ``reltol`` ten times tighter. Every delay and transition of every output
must move by at most 0.2 percent in both variants. A figure that one run lacks fails the check.
Where halving moved a figure the largest step is halved, and where tightening did ``reltol`` is
divided by the square root of ten, up to ``step_tightenings`` times, after which the run stops.
The settings start at 20 ps and ``reltol = 1e-4``. The capacitance deck has its own check: each
pin's rise and fall capacitance is measured in the same three variants and may move by at most
0.2 percent. The figures of both checks are kept in each cell's run report.

A run is bounded by ``budget_edges``, counted in measured edges over all cells and corners of
the sample. The clock deck counts two edges, the reset and capacitance decks count one and two.
``reports/characterisation-cost.md`` gives the measured cost: on the CI sample 0.56 core-seconds
per measured edge against 1.18 before (``IPORA_JOBS=7 ipora run --config config/ci.toml`` on an
idle machine, 2026-12-22). At ``reltol = 1e-4`` tightening moved some transition by 0.22 to 0.37
percent on all but one cell and corner, so nearly all run at ``reltol = 3.16e-5``; halving the
20 ps step never moved a figure past the limit.

The job list and resumable runs
-------------------------------

``ipora run`` hands every cell and corner of its configuration to one job list
(``ipora/run/joblist.py``). Each cell at a corner runs its own steps, the pilot, the step check, the
screening and the grid, in a thread of its own, and every ngspice run of every cell takes a slot
of one pool of ``IPORA_JOBS`` slots (``ipora/run/spice.py``), so that a core that one cell leaves
idle between its steps runs another cell's decks. The edge budget is booked before each batch,
since all cells draw on it at once. A cell's core-seconds are the CPU time of its own ngspice
runs, read from each process's wait status, because the Python process is shared by every cell.
The progress line counts the runs done, those reused, and the cells and corners left over the
whole list.

A run that parsed leaves ``done.json`` in its folder with its measures and a hash of its deck,
its files, its ``.spiceinit``, its list of measures and every file that the deck includes by an
absolute path. A later run with the same hash reuses the measures and starts no ngspice. Any
other folder is run afresh: one whose deck, a file or an include differs by one character, one
with no ``done.json`` (a run stopped halfway, or one whose log holds an ngspice error), and one
whose ``done.json`` is cut short or holds other measures. ``done.json`` is written beside and
renamed, so a run stopped while writing leaves no record. A killed ``make sweep-tt`` therefore
loses no finished run.

Setup, hold, recovery, removal and pulse width
-----------------------------------------------

The constraints are searched one grid point at a time (``ipora/cells/constraint_runs.py``). A
trial is one ngspice run of the whole cell with 1 fF on each output. Fast edges first bring the
cell to a known state, one every nanosecond, and then the constrained pin and its clock switch at
a given offset between their 50 percent points, or the pin makes a pulse of a given width at its
50 percent points. The run records the two pins and the judged output, the trial is judged by its
group's rule (``ipora/cells/constraints.py``), and the waveform is deleted once the verdict is
written to the run folder.

.. list-table::
   :header-rows: 1

   * - rule
     - used for
     - passes when
   * - output
     - flip-flop setup, hold and recovery; a clock-gate hold that lets GCLK pulse; every pulse width
     - the output crosses 50 percent within 10 percent of its relaxed delay after the edge that
       moves it, then reaches and holds its new rail to three relaxed delays after the last edge
   * - quiet
     - removal, the latch's hold, a clock-gate setup or hold in which GCLK must stay low
     - the output stays within 10 percent of its rail from the first edge to three relaxed delays
       after the last
   * - latch
     - the latch's setup
     - D to Q stays within 10 percent of its relaxed value and Q holds its new level to three
       relaxed D-to-Q delays after GATE falls

The clock gate's CLK high pulse is the one exception to the output rule's window. GCLK follows CLK
back down, so GCLK must reach its rail before CLK falls through 50 percent.

The relaxed delay of a table comes from the same trial with the constrained edge 2 ns clear of the
clock's ramp, or with the pulse 2 ns wider, at each slew of the axis that it depends on: the
clock's for the output rule, the D pin's for the latch. A quiet table takes the relaxed delay of
its partner, the table whose trial does make the output switch (a removal that of its recovery).
A flip-flop hold trial starts with Q at the level opposite to the one the clock captures, so that
Q must switch on the clock and the late data edge must not disturb it. Where the constrained pin
decides the next state under more than one level of the other inputs that matter, as SCE of
sg13g2_sdfbbp_1 does with D and SCD opposite, each is searched and the larger value is written.
A pulse width is searched with the output moving either way, and a clear or preset pulse with the
clock low and high. The first CI library, which had the reset pulse with CLK low alone, wrote
84 ps for sg13g2_dfrbpq_1 at 18.6 ps, and ``signoff``'s arcs check found the cell still failing
at 90.2 ps from CLK high, D high and Q high. With both clock levels the table gives 111 ps there,
and the check passes (``signoff run signoff/ipora.toml --only arcs,liberty,reference`` on the
tree of commit ec7aea1).

Each table is measured from its slowest corner (both slews 2.507 ns) toward the fastest, and a
pulse width from its fastest slew up. A point is seeded by a straight line through its two
nearest measured neighbours on its row or column, and its bracket opens 32 ps wide, or 64 ps with
fewer than two neighbours. A bracket that does not change sign is doubled at most four times, and
the search then bisects to 1 ps in at most 14 steps. The value written is the passing end of the
last bracket, and a search that finds no sign change fails and names the cell, group, edge and
slews. No pulse is tried below its own full ramp (slew / 0.6), and a pulse that passes there is
written at it, as at every slew above 18.6 ps. Each trial has its own run folder whose name holds
its offset in fs, and a later run with the same deck reuses its verdict, so a stopped run resumes.
The run report of each cell gives every point's runs, last bracket, CPU time and the search of
each side state.

Each table then gains index points where it bends, by the delay tables' rule (see "Grid and
refinement"), applied to each table on its own. The written values predict, from their second
differences, the interpolation error at every interval midpoint and cell centre. Each point whose
prediction passes a quarter of the 5 percent or 2 ps bound is searched directly, seeded by the
lookup of each side state's own table, with a first step of 8 ps (for a pulse, one whose four
doublings reach its floor, and a search that finds no sign change is made again with the 64 ps
step). A point that misses the lookup by more than the bound adds its midpoint to the table's
index, and the new row or column is measured as the grid was, reusing the direct search where it
lands on the grid. After three rounds the checks run once more, and a table that still misses
fails the run. A direct search that does not become a grid point is kept out of the table and
priced in the report as ``check_runs``. Since the tables of one cell now differ in index, the
``CONSTRAINT_4x4`` template carries the kit's four values, which every table holds, and each
table writes its own ``index_1`` and ``index_2``.

The setup and hold of sg13g2_dfrbpq_1 at ``tt_1p20V_25C`` bend most at fast slews. In the CI
sample the refinement took setup of D rising from 4 by 4 points to 6 by 10, setup falling to 9 by
10, hold rising to 9 by 10 and hold falling to 12 by 11, in three rounds and a last round with no
miss. The worst first-round misses were 20 ps on setup falling at 18.6 by 267.5 ps and 15 ps on
hold falling at 267.5 by 516.4 ps. The four tables took 4,795 runs, 78 of them relaxed runs, and
3,055 core-seconds as the runs booked them, with other runs sharing the machine (``ipora run
--config config/ci.toml`` on the tree that added refinement). ``ipora bench constraints``, run
by ``signoff`` at ``tt_1p20V_25C`` (row ``constraints_dfrbpq_1_error``), looks each written table
up at four points: the centres of the kit grid's two end cells off its diagonal, and the points a
third and two thirds of the way into them, which refinement never checks because it only halves
intervals. On the library of commit 9e352d5 its worst ratio was 6.5 (hold of D rising at 267.5
by 1,885.2 ps, -19.5 ps written against -32.5 ps searched, and setup of D rising there 54.2 ps
against 65.2 ps), and on the refined library 0.50 in 16 points and 96 runs. Its largest error
there is 8.0 ps of the 23 ps allowed (setup of D falling at 1,885.2 by 267.5 ps). Both were
``signoff run --only spec`` on a configuration holding this bench alone. ``signoff``'s ``kit_median_error_tt_1p20V_25C_constraints_pct`` went from 4.92 to 8.35
percent with the refined tables (``signoff run signoff/ipora.toml --only
rebuilt,liberty,arcs,reference``). We did not look into how ``signoff`` pairs the added points
with the kit's coarser tables.

The first CI sample measured all 108 points of sg13g2_dfrbpq_1 at ``tt_1p20V_25C``. In the
two-core ``.ci/run`` of commit ec7aea1 (a clean clone with an empty HOME, pinned to cores 0 and 1
while ``make sweep`` ran on the other six) they took 962 runs, 44 of them relaxed runs, and
1,356 core-seconds, 1.41 core-seconds a run at ``reltol = 3.16e-5``. The dry run on the kit's
tables had counted 879 runs. That ``.ci/run`` passed, with both sign-offs at SIGNOFF PASS, in
101.6 minutes, past the 60 of the budget, so CI was narrowed as the architecture's budget says:
``config/ci.toml`` keeps setup and hold (``constraint_groups``), 64 points and 594 runs, and the
recovery, removal and pulse widths of sg13g2_dfrbpq_1 are measured by ``make sweep`` alone.

Against the kit's tables at tt the 108 values lay 4.5 percent off at the median (``signoff``'s
``kit_median_error_tt_1p20V_25C_constraints_pct`` on commit ec7aea1's tree). At D 2.507 ns and
CLK 18.6 ps the setup of D rising is 569.3 ps against the kit's 517.3.
``tests/test_constraint_second_simulation.py`` holds that point with a deck of its own: 2 ps past
the written setup the flip-flop captures within the push-out, and 30 percent short it does not.
``signoff``'s arcs check simulates each written constraint at one grid point, where the cell must
work just past the value and fail 30 percent short of it.

``make sweep`` measures all five cells at the six kit corners, 4,152 points. The run that made
``reports/constraints.md`` took 36,822 search runs and 56,720 core-seconds (15.8 core-hours,
13.7 core-seconds a point) by the CPU time that each run booked when it was made. It was stopped
and resumed twice, once to take all eight cores and once after a relaxed run of sg13g2_dfrbp_2
at ``ss_1p08V_125C`` had stopped it. That run, the clear pulse with CLK high at 2.507 ns, has a
relaxed delay of 1.10 ns, so three delays did not fit its 3 ns record, and such a run is now
measured again in a window that holds them. Per cell the searches took 8.1 runs and 10.9
core-seconds a point on sg13g2_dfrbpq_1, 8.1 and 12.4 on sg13g2_dfrbp_2, 10.2 and 22.0 on
sg13g2_sdfbbp_1, 7.8 and 4.5 on sg13g2_dlhq_1, and 8.0 and 4.8 on sg13g2_slgcp_1.

Against the kit's tables the median relative difference is 4.7 percent at ``tt_1p20V_25C``,
5.4 at ``ss_1p08V_125C``, 6.6 at ``ff_1p32V_m40C``, 7.5 at ``tt_1p50V_25C``, 7.1 at
``ff_1p65V_m40C`` and 8.1 at ``ss_1p35V_125C``. The largest differences all sit at
``ss_1p08V_125C``: setup -177.8 ps and pulse width -225.8 ps on sg13g2_slgcp_1, hold +332.9 ps,
recovery -281.8 ps and removal -36.5 ps on sg13g2_sdfbbp_1, our value minus the kit's. At
``tt_1p20V_25C`` the pulse widths of sg13g2_dfrbpq_1 at 516 ps and slower lie 8.5 to 40.8 ps above
the kit's, because no pulse is tried below its own full ramp. ``reports/constraints.md`` gives every cell, group and corner.

The routed gcd's 35 flip-flops, timed with the tt library of that run read after the kit's whole
Liberty, report a worst setup slack of 0.389 ns and a worst hold slack of 0.268 ns, against 0.381
and 0.295 ns with the kit's tables alone (``python -m ipora.opensta.whole_kit gcd``). OpenSTA then
prints four warnings, all for groups of sg13g2_sdfbbp_1 that our library does not carry yet (the
kit's second clock arc of Q and Q_N under ``when : SCE``, and the non-sequential setup and hold of
SET_B against RESET_B), and the same four at every kit corner. ``signoff/pending`` lists them.

The typical section of the sweep
--------------------------------

``make sweep-tt`` characterises the five cells at the eight corners of the typical section beside
``tt_1p20V_25C`` (1.20, 1.08 and 0.90 V at -40, 25 and 125 C, ``config/sweep_tt.toml``) and signs
them off with ``signoff run signoff/sweep_tt.toml``. The decks take the kit's ``mos_tt`` models at
the corner's supply and temperature, and each written library's header states both. The kit
ships no tables at these corners, so signoff's reference check has nothing to compare there and
says so, and the logic, Liberty and arcs checks judge them as at the kit corners.

The first run of the section (``ipora run --config config/sweep_tt.toml --build build/sweep`` on
the tree that became commit 9d44e5c, 2026-12-23) made 18,099 runs and timed 25,652 edges in 17,220 core-seconds of
ngspice, 4.8 core-hours, in 46 minutes of wall time on six cores and then eight, while a two-core
CI run held the other two for its first 35 minutes. sg13g2_sdfbbp_1 took 64 percent of the
core-seconds. ``reports/characterisation-cost.md`` gives the cost per corner.

``ipora tcq`` runs each cell's clock arc (the latch's enable) at 96.6 ps and 23.4 fF at -40, 0,
25, 85 and 125 C and each supply of the section, in every side state, and keeps the slowest as our
tables do (``ipora/studies/tcq.py``). ``reports/temperature.md`` holds the table and ``build/reports`` a
plot per cell. From -40 to 125 C clock-to-Q changes by -1.4 to +3.4 percent at 1.20 V, by -5.7
to -1.0 percent at 1.08 V and by -16.4 to -11.6 percent at 0.90 V, so every cell and edge falls
with temperature at 1.08 V and below. At 1.20 V all but two rise with it. The two are sg13g2_dfrbp_2
Q rising (-0.6 percent) and Q_N falling (-1.4 percent), whose crossover lies above 1.20 V. The
same delay read from our written tables at the eight characterised corners
agrees with the direct runs to 0.01 ps at worst, because the reference point is a point of the
grid.

The CI sample keeps one corner of the section, sg13g2_dfrbpq_1 at ``tt_0p90V_m40C``
(``cell_corners`` in ``config/ci.toml``), the slowest of the section for that cell by its own
clock-to-Q (489.1 ps rising). ``make run`` writes it as a library of that one cell, and
``signoff/ci_sweep.toml`` signs it off beside ``signoff/ipora.toml``, because signoff judges every
cell of a configuration at every one of its corners.

The kit's other supplies and the slow and fast sections
-------------------------------------------------------

``make sweep`` takes the five cells to the three other corners at which the kit ships tables
(``tt_1p50V_25C``, ``ff_1p65V_m40C`` and ``ss_1p35V_125C``) beside the three kit corners, so that
signoff's reference check compares us with the kit at six corners. ``make sweep-ss`` and ``make
sweep-ff`` characterise the slow and fast sections at 1.20, 1.08 and 0.90 V and -40, 25 and 125
C (``config/sweep_ss.toml`` and ``config/sweep_ff.toml``) beside the kit corner of each section,
with the settings of ``config/sweep.toml``. All run on the one job list and its resumable run
folders, and all write into ``build/sweep``.

``make sweep`` on commit d7aab99 (2026-12-23, ``IPORA_JOBS=6`` on six cores) made 14,852 runs and
timed 20,991 edges in 13,691 core-seconds, 3.8 core-hours, in 42 minutes of wall time, and
``signoff run signoff/sweep.toml`` ended in SIGNOFF PASS, both with that commit's configuration
and again with that of commit 1e38fd7, which adds the corner-ratio benches (14.5 minutes on two
cores). The median error of our delays and slews
against the kit's own tables, from signoff's reference check, was:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - runs
     - core-seconds
     - core-s per edge
     - kit median error
     - bound
   * - ff_1p32V_m40C
     - 2,240
     - 1,854
     - 0.60
     - 2.47 %
     - 25 %
   * - tt_1p20V_25C
     - 3,013
     - 2,863
     - 0.66
     - 2.37 %
     - 25 %
   * - ss_1p08V_125C
     - 2,387
     - 2,512
     - 0.70
     - 2.17 %
     - 25 %
   * - ff_1p65V_m40C
     - 2,105
     - 1,844
     - 0.64
     - 2.64 %
     - 25 %
   * - tt_1p50V_25C
     - 2,145
     - 1,834
     - 0.63
     - 2.08 %
     - 25 %
   * - ss_1p35V_125C
     - 2,962
     - 2,784
     - 0.66
     - 2.04 %
     - 25 %

``make sweep-ss`` on the same tree, with signoff's configuration of commit 1e38fd7, which adds
the corner-ratio benches, made 16,693 runs and 24,263 edges in 18,608 core-seconds (5.2
core-hours, 62 minutes of characterisation while ``ipora crossover`` shared the cores), 1,901 to
2,836 core-seconds a corner, and ``signoff run signoff/sweep_ss.toml`` ended in SIGNOFF PASS.
``make sweep-ff`` on the same trees made 23,486 runs and 32,322 edges in 20,350 core-seconds (5.7
core-hours, 57 minutes of characterisation), 1,787 to 2,622 core-seconds a corner, and ``signoff
run signoff/sweep_ff.toml`` ended in SIGNOFF PASS. The kit ships no tables in these sections, so
their reference check has nothing to compare there. The fast section used 32,322 of its 36,000
edges of budget. The typical section's libraries were lost with an earlier machine, and ``make
sweep-tt`` made them again on the same trees: 18,099 runs and 25,652 edges in 16,771
core-seconds (47 minutes of characterisation), the same counts as its first run, and ``signoff
run signoff/sweep_tt.toml`` ended in SIGNOFF PASS with the corner-ratio benches.

The temperature-inversion crossover
-----------------------------------

Below some supply clock-to-Q falls with temperature, and above it the delay rises.
``ipora crossover`` (``ipora/studies/crossover.py``) finds that supply for each cell, process section and
output edge at the reference point of ``ipora tcq`` (96.6 ps and 23.4 fF, slowest side state).
The test is the sign of d = tcq(125 C) - tcq(-40 C). A scan at 0.80, 0.90, 1.08, 1.20 and 1.32 V
must find exactly one interval where d changes sign, and no sign change or more than one fails
and names the supplies and signs. A d of exactly 0 counts as positive. Eight bisection steps on
each edge then narrow that interval, and the crossover is the middle of the last bracket. After
the scan the bracket is 120 mV wide, so the last bracket is 0.47 mV (0.70 mV where it starts at
0.90 to 1.08 V).

The bisection is made again from the same bracket with ``reltol`` tightened by ten and the largest
time step halved (20 to 10 ps, and the step of a run made again finer from 18 to 9 ps). The print
step stays at 1 ps, because with error-controlled stepping it sets little beyond the first step.
The resolution is the larger of the last bracket and the shift of the crossover under the tight
settings. Since both searches land on the same grid of midpoints, the shift is zero or a whole
number of last brackets.

``reports/crossover.md`` holds the whole table, from ``ipora crossover --config
config/sweep.toml --sections tt ss ff`` on commit 1e38fd7 (2026-12-23, ``IPORA_JOBS=2``). Every
one of the 42 searches found a single sign change. The resolution is 0.47 mV everywhere except
sg13g2_slgcp_1 GCLK fall at ss (0.70 mV), and the tight settings moved four crossovers by one
last bracket and the rest not at all. The run took 2,626 runs and 3,001 core-seconds, 67 percent
of them for sg13g2_sdfbbp_1. In volts:

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 12

   * - cell, output
     - tt rise
     - tt fall
     - ss rise
     - ss fall
     - ff rise
     - ff fall
   * - sg13g2_dfrbpq_1 Q
     - 1.1623
     - 1.1243
     - 1.1252
     - 1.0990
     - 1.1679
     - 1.1051
   * - sg13g2_dfrbp_2 Q
     - 1.2195
     - 1.1552
     - 1.1735
     - 1.1238
     - 1.2180
     - 1.1421
   * - sg13g2_dfrbp_2 Q_N
     - 1.1538
     - 1.2476
     - 1.1191
     - 1.1885
     - 1.1515
     - 1.2443
   * - sg13g2_sdfbbp_1 Q
     - 1.1332
     - 1.1234
     - 1.1126
     - 1.1041
     - 1.1229
     - 1.0990
   * - sg13g2_sdfbbp_1 Q_N
     - 1.1130
     - 1.1271
     - 1.0948
     - 1.1070
     - 1.0999
     - 1.1088
   * - sg13g2_dlhq_1 Q
     - 1.1501
     - 1.1149
     - 1.1088
     - 1.0873
     - 1.1618
     - 1.0952
   * - sg13g2_slgcp_1 GCLK
     - 1.1440
     - 1.1065
     - 1.0990
     - 1.0789
     - 1.1599
     - 1.1070

The plan expected sg13g2_dfrbpq_1 at tt near 1.164 V rising and 1.127 V falling. We find 1.1623
and 1.1243 V, 1.7 and 2.7 mV lower, which is more than our resolution. The plan's figures came
from an earlier run whose settings we do not have, and we have not found the cause. The two
edges of sg13g2_dfrbp_2 that still fall with temperature at 1.20 V in ``reports/temperature.md``,
Q rising and Q_N falling, cross at 1.2195 and 1.2476 V at tt.

``make crossover-ci`` runs sg13g2_dfrbpq_1 Q rise at tt in CI (46 runs, 43 core-seconds on one
core), so that the scan and the bisection run on every landing, and
``tests/test_crossover.py`` runs fresh ngspice at that crossover plus and minus twice its
resolution, where d must have opposite signs.

Corner ratios
-------------

A corner ratio is the delay at a corner over the delay at ``tt_1p20V_25C``. ``ipora bench ratios``
(``ipora/benches/corner_ratios.py``) reads every delay table of a cell from our written libraries at two
points off both grids, the geometric middle of the third interval of the kit's delay index in
each axis (239.4 ps and 50.3 fF) and the geometric middle of the last interval of both tables'
indices (1779.6 ps and 1224.7 fF), and refuses a point on either grid. Fresh ngspice runs at both
corners, in every side state with the slowest kept, give the same ratio. The error is taken on
the delay that the ratio implies at the corner, (ratio of the tables - ratio of the runs) times
the run at tt, against 5 percent of the run at the corner or 2 ps. At ``tt_1p20V_25C`` itself both
ratios are 1 and no run is made.

In CI the benches ``ratios_dfrbpq_1`` and ``ratios_dfrbp_2`` of ``signoff/ipora.toml`` hold the worst
ratio to at most 1 at the kit corners, 80 runs in all. Each section of the sweep holds all five
cells at every one of its corners through the same bench in ``signoff/sweep*.toml``. In the sign-off
of the six kit corners above the worst was 0.190 (sg13g2_dfrbp_2 Q_N preset rise at
``ff_1p32V_m40C``, 2.6 ps against 13.7 ps allowed), and in that of the slow section 0.153
(sg13g2_slgcp_1 at ``ss_0p90V_m40C``), and in that of the fast section 0.103 (sg13g2_dfrbpq_1 at
``ff_0p90V_m40C``), and in that of the typical section 0.131 (sg13g2_sdfbbp_1 at
``tt_0p90V_m40C``).

The worst-corner report
-----------------------

``ipora report worst-corner`` (``ipora/reports/worst_corner.py``) reads the delay of every table of
every cell at 96.6 ps and 23.4 fF from each written library and writes the slowest and the
fastest corner of each, as text and CSV. The corners that it must cover come from the sweep
configurations (``config/sweep.toml`` and the three sections, 31 corners). A corner that
``signoff/pending`` keeps out (a ``plan:corner`` row, or a cell left out of a corner's library),
whose library lacks the cell, or whose library was not given is named beside the cell's rows as
not included, and the report's first line says how many configured corners had no library. A
worst is therefore never picked among the rest without saying so. A library of a corner that no
configuration holds fails the report, and so does a cell with no corner left.

Nets and moments
----------------

A net is an RC tree rooted at its driver pin (``ipora/nets/rc.py``), with a resistor on the edge to
each node's parent and a grounded capacitor at each node, in ohm and fF at 300 K. The SPEF reader
takes what our generator writes and what OpenROAD writes: ``*D_NET`` with ``*CONN``, ``*CAP``
and ``*RES``, in PS or NS, FF or PF and OHM or KOHM, a name map, ports, many nets in one file,
``*I`` entries with their ``*D`` cell, and ``*N`` coordinates. A coupling capacitor is grounded
at its full value on the node of the net that it belongs to and counted, and the commands print
the count, because crosstalk is later work. Reduced nets, value triplets and other units are
refused with the file and line, and so are an unknown section, a duplicate net, a missing
``*END``, a loop, a pin or node with no resistive path to the driver, a net with no driver or
two, and a stated total that disagrees with the capacitors. The whole file is parsed first, and
a net is built into a tree only when it is asked for, so that a clock net elsewhere in a file
does not stop ``ipora moments|solve|ceff|dcalc FILE.spef --net NAME``. A file of several nets
without ``--net`` is an error that lists the first five names.

``ipora cases`` writes ``tests/cases`` from fixed seeds, one SPEF file per net and the manifest
``nets.csv``. Wire resistance is ``RPSQ / WMIN`` of the layer from the kit's ITF (0.6875 ohm per
micron on Metal1) and wire capacitance 0.2 fF per micron. The SPEF holds the wire alone, because
OpenSTA adds the pin capacitance of each sink from the Liberty.

The net commands ``moments``, ``solve`` and ``ceff`` add the pin capacitance themselves, by one
rule in ``ipora/nets/loads.py``. A sink with a ``*D`` entry is loaded with that cell pin's
capacitance from the receivers' charge deck at the command's corner, the charge up to the pin's
50 percent point averaged over both edges, as the driver bench loads the routed gcd nets. The
value is measured once per cell, pin and corner and kept as JSON under ``build/pin_caps/`` with
the deck's hash, so a changed deck is measured again and a garbled file fails. A sink without a
``*D`` entry is the D pin of sg13g2_dfrbpq_1 at its capacitance in our written Liberty, which is
the value of the driver benches on the generated nets. ``--sink-cap-ff`` replaces the rule at
every sink. Each command prints one line per sink with its source and value, and the total of
wire and pins.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - family
     - shape
     - sample
     - development
   * - lumped
     - one capacitor on the driver pin, 0 ohm to each of one or two sinks
     - 2
     - 1
   * - single_rc
     - one resistor and the wire's capacitance at the sink, Metal2 to Metal5
     - 2
     - 1
   * - pi_chain
     - 2 to 20 sections of C/2-R-C/2 on one layer, Metal1 to Metal5
     - 4
     - 1
   * - branching_tree
     - a long trunk to a far sink, a short stub to a near sink, and branches to 2 to 12 sinks
       in all, Metal2 to Metal5
     - 8
     - 1
   * - resistive_line
     - minimum-width Metal1 from 1 to 5 kohm in 20 sections, half of them with a tap sink
     - 4
     - 1

The development nets (``use`` in the manifest) are the ones our engines may be tried on while
they are written. The sample nets form the gate. A net is marked resistive where its wire alone
puts 1 ps or more of Elmore delay on its far sink. The generator refuses a net whose wire plus
5 fF per sink passes 1.5 pF, the last load of the Liberty index. Lumped nets carry 0 ohm
resistors to their sinks, because OpenSTA reads a net without ``*RES`` as one whose total
already holds the pin capacitance. ``tests/cases/elmore_example.spef`` is the worked example of
"Interconnect Delay & RC Parasitics", section "Elmore Delay: The Intuition Behind RC Trees".

``ipora/nets/moments.py`` computes the first and second moments of every node in two passes. The
capacitance downstream of each node is summed from the leaves up, and the Elmore delay is summed
from the driver down as the resistance times that capacitance. The second moment repeats the same
with each capacitor weighted by its node's Elmore delay. The step-response slew between
fractions ``low`` and ``high`` is ``ln((1 - low) / (1 - high)) * sqrt(2 m2 - m1^2)``, which is the
exact 10 to 90 percent time of a single pole with ``ln(9)``. ``ipora moments FILE.spef`` prints a
row per sink and marks the near and the far sink.

The driver model
----------------

The driver of each output is the inverter that drives it (``ipora/drivers/driver.py``). Its two devices
are cut out of the kit netlist with their lines unchanged, as a subcircuit whose ports are the
kit's own node names, so the stage input is whatever node the tracing finds (net1, net5, pre_qb,
pre_q or qint_b in kit 0.3.0). ngspice sweeps the stage alone with a nested ``.dc`` on V(out) and
V(in), each from -0.2 V to VDD + 0.2 V in 49 points (``ipora/run/decks/driver_dc.sp``), and the
current that the stage drives into its output becomes a table over V(out) by V(in). A lookup
outside it is an error.

V(in) comes from transients of the whole cell on the arc that drives the output
(``driver_record.sp``), at every slew of the delay index and at 1 fF, 23.4 fF, 180 fF and 1.5 pF
on the driven output, with the other outputs at 1 fF. Each recording runs from the 50 percent
point of the arc's input. The flip-flops are recorded on CLK in the first side state of their
clock arc. The clock gate is recorded on CLK with GATE high and SCE low from the start of the
run, so that its latch holds the gate open before the clock edge, and a run with both enables low
moves no output and fails with the cell and the arc named. The latch drives Q through two arcs
whose stage input waveforms differ (qint_b follows GATE_B on one and the transmission gate from D
on the other), so it has a model on each. Its GATE model is recorded on GATE rising with D set
before it, and its D model on D switching while GATE is held high. A driver model is named
``CELL/PIN`` in ``driver_models``, or ``CELL/PIN/RELATED`` where the cell drives the output
through more than one arc, and its bench is ``driver_dlhq_1_q_gate`` or ``driver_dlhq_1_q_d``.
Each bench's reference decks and playback run on the arc that its model was recorded on, and the
Liberty tables that its Ceff and moment rows read are those of that arc.

``signoff run signoff/sweep.toml`` on commit bb299e2 ran all eight benches at the six kit corners
and passed. The benches of the four new outputs gate there, and their worst ratios over the six
corners were 0.30 for the playback delay (sg13g2_slgcp_1 GCLK at ff_1p65V_m40C), 0.20 for the
solver's sink delay, 0.05 for its net delay, 0.07 for its slew, 0.91 for the delay at Ceff
(sg13g2_slgcp_1 GCLK at ff_1p32V_m40C), 0.005 for the ladder and 0.19 for the wire temperature
rows. The three older outputs missed a row there at the kit's other supplies, which CI does not
reach: sg13g2_dfrbpq_1 Q its solver slew at ff_1p65V_m40C (ratio 1.25) and ss_1p35V_125C (1.06),
and sg13g2_dfrbp_2 Q and Q_N their Ceff delay at ff_1p65V_m40C (1.22 and 1.05). They are left
out of that configuration only, print stretch rows, and stand in ``signoff/pending``. The
stage's own output capacitance C_out and its Miller capacitance C_m to V(in) are fitted by least
squares on KCL at the output node, over both edges of the 1 fF recording at the fastest slew.
The pair is an effective one: C_out plus C_m is well determined, while the split between them
is not, because the two terms are strongly correlated over an edge. Both are held at zero or
more. The free fit of sg13g2_dfrbp_2 Q gave C_out = -0.0099 fF at ff_1p32V_m40C, and the bench
failed there (``signoff run`` of 2026-12-22 on the working tree of this page). Where the free fit
goes below zero, the fit held at zero stands only if it raises the residual by at most 0.5
percent of the RMS table current; a larger rise means that the data ask for a negative
capacitance, and the fit fails. The bench report names a capacitance held at zero and the rise.

V(in) moves with the load because the output stage's gate-drain capacitance couples V(out) back
into it. In the two-core ``.ci/run`` of commit 3d5a5dd its 50 percent point moved by at most
2.6 ps from 1 fF to 1.5 pF, over every recorded slew, both edges, the three kept outputs and the
three kit corners (sg13g2_dfrbp_2 Q_N at ff_1p32V_m40C, ``reports/driver-model.md``). An earlier
version of the recording code had reported 18.7 ps for sg13g2_dfrbp_2 Q at tt_1p20V_25C; the
bench of that commit gives 0.7 ps there, and the cause of the difference was not traced. V(in) is
interpolated in load as well as in slew either way. The four nearest recordings are shifted so
that their own 50 percent points coincide, averaged with bilinear weights, and placed at the
weighted 50 percent time. Averaging them on one time axis instead left a shelf at VDD/2 and made
the playback about 6 ps late at 57.6 ps of slew.

For a net, V(in) is taken at the net's total capacitance, wire plus sink pins. A resistive net
loads the stage less than its total, so V(in) at Ctotal is taken at too large a load, but the
whole range of loads moves V(in) by at most 2.6 ps, and the solver's rows pass at every corner
with this choice (``reports/solver.md``).

The playback deck (``driver_playback.sp``, ``ipora/drivers/playback.py``) drives the load with an XSPICE
``table2d`` current source that reads the table, the interpolated V(in) as a PWL source, and the
two capacitances. ``table2d`` interpolates bilinearly and holds its edge value outside the table,
so the playback refuses a V(in) outside the table and checks that V(out) stayed inside it.

The driver bench, ``ipora bench driver --cell CELL --pin PIN``, is run by ``signoff`` at each kit
corner. It builds the model, then compares the playback with ngspice running the transistor-level
cell from ``SIGNOFF_NETLIST`` with the models of ``SIGNOFF_HEADER`` (``driver_reference.sp``) into
the same load with the same clock ramp, on lumped loads and slews that no recording used and on
four development nets of ``tests/cases``. Sinks carry the D pin capacitance of sg13g2_dfrbpq_1
from the corner's written Liberty. A 0 ohm resistor merges its nodes in both decks. The delay
from the clock's 50 percent point and the 10 to 90 percent slew are compared at the driver pin
and at every sink, and the worst ratio of error to allowed error (5 percent or 2 ps) is held to 1
by a ``[[spec]]`` row for each. ``ipora benches`` writes the benches into ``signoff/ipora.toml``
from ``driver_models`` in ``config/ci.toml``. A model in ``driver_models_left_out`` keeps its
bench with stretch rows only and must stand in ``signoff/pending``.

The solver's gate
-----------------

The same bench also holds our transient solver (``ipora/nets/transient.py``) and the moment engine
to ngspice on nets that no fit has seen. These are the nets of ``tests/cases`` with use
``sample``, at a clock slew of 57.6 ps, which lies between the points of the delay index. At
``tt_1p20V_25C`` the bench runs all 20 of them. At the other corners it runs 8, chosen by a fixed
rule: the first sample net of each family in manifest order, then the sample nets with the most
sinks, ties in manifest order. With the committed manifest these are lumped_01, single_rc_01,
pi_chain_01, resistive_line_01 and branching trees 01, 03, 04 and 06. One reference run of the
transistor-level cell per net gives both output edges, with the 10, 20, 50, 80 and 90 percent
times at the driver pin and at every sink.

The solver drives the net with the stage's current table, C_out and C_m, and V(in) interpolated
at the net's total capacitance, at a fixed step of 0.5 ps. V(in) is a node inside the cell and
is smooth wherever it was recorded, so the solver is told that its only breakpoints are where
the recordings begin and end. Taking every recorded point as a breakpoint would put a
backward-Euler step at almost every step, and on a smooth test input that made the error about
a hundred times larger. A run stops at the weighted end of the recordings, where the driver pin
has settled into a lumped load of the same capacitance, plus five Elmore delays of the slowest
sink. Halving the step moved no delay by more than 0.0002 percent on the sample nets we tried.

For each net, edge and sink the bench compares three figures, each as its worst ratio of error
to the error allowed:

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - figure
     - compared quantity
     - allowed error
   * - ``solver_delay_ratio``
     - delay from the clock's 50 percent point to the sink's
     - 5 percent or 2 ps
   * - ``solver_net_delay_ratio``
     - delay from the driver pin's 50 percent point to the sink's
     - 5 percent of the net delay or 2 ps
   * - ``solver_slew_ratio``
     - 10 to 90 percent slew at the sink
     - 5 percent or 2 ps

Each has a gating row with ``max = 1``. The worst errors in ps and in percent are stretch rows,
and the percent figure is taken over references of 40 ps or more, where the 5 percent part of
the bound governs. Near sinks of a tree have net delays well under 1 ps, where a percent error
says nothing. The 20 to 80 percent slew is compared as well and kept in the JSON report.

The moment engine takes the sink delay as our Liberty's cell delay at the net's total
capacitance and the clock slew, plus the sink's Elmore delay with the sink pin capacitances. Its
20 to 80 percent slew is the root sum of squares of the Liberty transition and
``ln(4) * sqrt(2 m2 - m1^2)``. The worst and median percent errors of both, against ngspice's
delay and 20 to 80 percent slew, are stretch rows only.

The net delay row is what catches a solver that swaps a near and a far sink, since clock-to-Q
dominates the total delay. A whole driver bench is too costly to repeat for a deliberate bug, so
``ipora bench driver --cell sg13g2_dfrbpq_1 --pin Q --nets fault`` runs the solver alone on
resistive_line_01 and branching_tree_02 (four sinks, with Elmore delays from 0 to 68 ps). It
records V(in) only at the slews and loads these two nets need, 2 slews by 3 loads. Its bench and
gating rows stand outside the generated block of ``signoff/ipora.toml``, and the fault
``sinks_swapped`` (``tests/faults/sinks_swapped.patch``, which reverses the sink order of the
solver's output) names its net delay row.

``ipora solve FILE.spef --cell CELL --pin PIN --corner CORNER --slew NS`` builds the driver model
at that corner from the recordings the nets need, in run folders under ``build/solve``, and
prints for each sink the total delay, the net delay and both slews of each edge. It marks the
slowest and the fastest sink of each edge by net delay. ``--sink-cap-ff`` adds a pin
capacitance at every sink, as for ``ipora moments``.

Effective capacitance and the pi model
--------------------------------------

``ipora/nets/ceff.py`` reduces a net to an RC ladder that matches the first moments of its
driving-point admittance ``Y(s) = y1 s + y2 s^2 + y3 s^3 + ...``. The moments come from the tree
by path tracing: with ``m_k(i)`` the k-th moment of the voltage at node i for a unit step at the
driver, ``y(k+1) = (-1)^k * sum of C_i m_k(i)``, and each ``m_k`` follows from ``m_(k-1)`` by
one pass from the sinks to the driver and one back. The ladder of n sections starts with a
capacitor at the driver (C1, R1, C2, R2 and so on) and is the continued-fraction realisation,
expanded at infinity, of the [n/n] Padé approximant of ``Y(s)/s``, so it matches 2n + 1
moments. Every element is computed afresh at each order. Moments of order seven span more than
40 decades in ohm, fF and fs, so they are scaled by y1 and by the net's own time constant
``-y2/y1`` before the Padé step and the elements scaled back after it.

The one-section ladder is the three-moment pi, ``C2 = y2^2 / y3``, ``C1 = y1 - C2``,
``R = -y3^2 / y2^3``, which keeps its own function for the report and the fault bench. A net is
lumped (``C1 = Ctotal``, no section) where ``|y2|`` is at most 1e-6 of y1 times the driver's output
time constant, which we take as Ctotal times the least delay slope of the driver's two edges at
Ctotal in our Liberty. A net of 0 ohm wires therefore never divides by a vanishing moment, and a
stronger driver notices less wire.

The effective capacitance starts at Ctotal. At each step we look up the delay, the 20 to 80
percent transition and the delay slope ``d(delay)/dC`` of our written Liberty at the present Ceff.
The driver is a ramp behind a resistance equal to that slope. The ramp's start and length are
fitted so that it takes a lumped Ceff across 20 percent and across 50 percent where the table
says, with the 20 percent point placed half a transition before the delay. That source then
drives the ladder, and Ceff becomes the charge that the ladder holds when its near end reaches
VDD/2, over the charge of a lumped capacitor at VDD/2. The ladder's response to a ramp behind a
resistance is a closed form over its eigenmodes (``LadderResponse``), which a test holds against
an ODE solution and a second test against ngspice. The loop stops once Ceff moves by less than
0.1 percent and fails after 20 steps, naming the net. A load outside the table's index is an
error, and so is a driver resistance that would make a step slower from 20 to 50 percent than the
table.

The order of the ladder is chosen per net and edge. After the loop has settled on the pi, its
driver (ramp and resistance) is run into the ladder of one more section, and the loop runs again
on that ladder while the driver pin's 50 percent time moves by more than 0.5 percent from the
previous order, up to four sections. Growth stops early at the net's own order, the count of
capacitive nodes behind a resistor once zero-ohm edges are merged, and where the scaled Hankel
pivot of the next order falls below 1e-10 of its scale, because the ladder before that step is
already exact there (design review, finding 16). A ladder with a negative or non-finite element,
or a pin time still moving at four sections, fails and names the net. For example, ``ipora ceff
tests/cases/resistive_line_04.spef --cell sg13g2_dfrbpq_1 --pin Q --corner tt_1p20V_25C --slew
0.0576 --sink-cap-ff 1.72 --lib liberty/ipora_sg13g2_tt_1p20V_25C.lib`` gives Ctotal 1359.6 fF and
a pi of 228.0 fF, 2248 ohm and 1131.6 fF. The rising edge stops at two sections (pin time 2134.4
and 2139.1 ps, moved 0.22 percent), with Ceff 673.1 fF. The falling edge stops at three (1377.3,
1392.9 and 1398.4 ps), with Ceff 528.2 fF. The near capacitor falls from 228.0 fF in the pi to
94.6 fF at two sections and 56.0 fF at three, and it is the near capacitor that the pi overstates
behind a strong driver.

The first version of the loop drove the pi with the ramp alone, with no resistance. On the heavy
Metal1 lines that ramp is steep at a small Ceff, so little charge reaches C2 by the 50 percent
point, and the loop settled low, up to 18.9 percent short for sg13g2_dfrbpq_1 Q on
resistive_line_04 at tt_1p20V_25C (the spec run of commit 820e7fa). With the resistance, the
current falls as the pin rises and C2 keeps up. That waveform was chosen by replaying candidate
methods on the stored references of that run, the sample nets included, so the sample is not
unseen for that choice.

The pi alone was not enough behind the strong sg13g2_dfrbp_2 outputs. The cell into the pi of
resistive_line_04 put the driver pin's 50 percent point 7.5 to 8.0 percent late at tt_1p20V_25C,
and Ceff inherited that error. A linear source shows the same: ``tests/test_ceff.py``
drives resistive_line_04, its pi and the ladder that the loop picks behind 760 ohm with a 50 ps
ramp in ngspice, and the pi is more than 30 percent late while the ladder and our closed form
agree with the line within 5 and 0.5 percent.

The driver bench compares, at the driver pin of every sample net, the delay from our Liberty at
Ceff and the delay of the transistor-level cell driving the ladder that the loop ended on (one
reference run per ladder order used, ``driver_reference.sp`` with the ladder as its load), each
against the cell driving the whole net. Both ratios gate at 1 at every kit corner, and Ceff over
Ctotal is gated at most 1 on every net and at most 0.999 on the resistive ones. The delay of the
cell into the pi, and its slew, are printed on every net as stretch rows. They gate on the fault
bench only. ``ladder_sections_most`` gives the largest order used per output and corner.

A Ceff row that missed would stand in ``signoff/pending`` as ``plan:part:miss-ROW``, and ``ipora
benches`` would then write that row as a stretch row. None does. In ``signoff run
signoff/ipora.toml --only spec`` on the tree that became commit 94d30fe (2026-12-23), the
worst ratios are:

.. list-table::
   :header-rows: 1
   :widths: 20 20 16 16 14 14

   * - output
     - corner
     - Ceff delay ratio
     - ladder delay ratio
     - most sections (ff / tt / ss)
     - pi delay ratio
   * - dfrbpq_1 Q
     - ff / tt / ss
     - 0.838 / 0.846 / 0.442
     - 0.003 / 0.004 / 0.001
     - 2 / 3 / 2
     - 0.058 / 1.051 / 0.001
   * - dfrbp_2 Q
     - ff / tt / ss
     - 0.995 / 0.855 / 0.650
     - 0.019 / 0.029 / 0.002
     - 3 / 4 / 2
     - 0.729 / 1.634 / 0.006
   * - dfrbp_2 Q_N
     - ff / tt / ss
     - 0.910 / 0.728 / 0.624
     - 0.014 / 0.030 / 0.002
     - 2 / 4 / 2
     - 0.737 / 1.512 / 0.009

The cell into the ladder agrees with the cell into the net within 0.15 percent everywhere, so the
reduction is no longer a source of error. The Ceff delay still carries a bias of one sign. Of the
192 resistive rows of that run (three outputs, three corners, both edges), 187 are short of the
cell into the net, by 1.7 percent on average and by 4.98 percent at worst (sg13g2_dfrbp_2 Q,
branching_tree_01 fall, ff_1p32V_m40C, 23.1 ps), and only pi_chain_01 at ff_1p32V_m40C comes out
long (up to 2.2 percent). Since the ladder playback is exact, the bias lies in the single Ceff
that stands for the whole waveform, not in the load. We tried one alternative on the same
references: taking the loop's own pin 50 percent time (the fitted ramp and resistance into the
final ladder) as the delay. Its mean error is 0.7 percent against 1.8, but it reaches 5.55
percent long on pi_chain_01 at ff_1p32V_m40C (sg13g2_dfrbp_2 Q_N rise), past the bound, so it was
not adopted. The cause stands open in ``signoff/pending`` (``plan:part:ceff-bias``).

Our Liberty tables were characterised with both outputs of a two-output cell at the same load,
as signoff's arcs decks load them, so a Q delay at Ceff assumes that Q_N carries the same load.
The Ceff and ladder references of sg13g2_dfrbp_2 therefore give the other output a copy of the
net, sink capacitors included (its nodes prefixed ``o`` and the pin name). The transient solver's
reference keeps the other output at 1 fF, the load that its driver model was recorded with. The
bench also runs the cell with the other output at 1 fF on lumped_01 and prints the signed offset,
our table minus that cell, per corner and edge (``other_output_offset_*``). In the same run it is
negative for Q at every corner, -14.2, -20.4 and -29.8 ps on the rise and -9.7, -11.9 and -18.3 ps
on the fall at ff_1p32V_m40C, tt_1p20V_25C and ss_1p08V_125C (-2.8 to -4.3 percent), so our Q
table is optimistic when Q_N is lighter than Q. For Q_N, whose load on Q matters far less, the
offset is -1.5 and -0.4 ps on the rise at ff and tt and +0.2 ps at ss, and -1.3, -0.3 and +0.3 ps
on the fall.

Ceff on the table's slew is also reported (20 to 80 percent transition at Ceff against the pin's
20 to 80 percent slew). It is far off on the resistive lines, because the pin's waveform has the
long tail of the far capacitance, and it gates nothing.

The two deliberate bugs of this part run on the fault bench, whose Ceff delay and pi delay rows
gate at every corner. ``ceff_at_ctotal`` (``tests/faults/ceff_at_ctotal.patch``) takes Ctotal as
Ceff. On resistive_line_01 that moves the falling delay of sg13g2_dfrbpq_1 Q by 52.0, 30.1 and
16.1 percent at ff_1p32V_m40C, tt_1p20V_25C and ss_1p08V_125C (ratios 10.4, 6.0 and 3.2), while
branching_tree_02 moves by 2 to 6 percent only. ``pi_swapped`` (``tests/faults/pi_swapped.patch``)
puts the far capacitance at the driver, and its pi delay ratio reaches 3.1 to 10.0. Both figures
come from ``signoff run signoff/ipora.toml --only faults`` on a clean clone of commit 94d30fe
(2026-12-23), in which all four deliberate bugs were caught.

Routed nets and their receivers
-------------------------------

The driver bench of sg13g2_dfrbpq_1 Q also runs four nets of a routed design. ``tests/fixtures/gcd``
holds the OpenROAD flow's gcd on SG13G2, made on this machine (its README says how), and the
bench takes the four nets driven by sg13g2_dfrbpq_1 Q whose every sink is a cell input, largest
total capacitance first (net72, _029_, _023_ and _003_, 8.8 to 16.7 fF of wire). They join the
sample at all three kit corners under the same rows as the generated nets, as gcd_net72,
gcd_029, gcd_023 and gcd_003.

Their sinks are logic inputs (sg13g2_mux2_1 A0 and A1, sg13g2_nor4_1, sg13g2_xor2_1 B,
sg13g2_buf_1 A, sg13g2_nand2b_1 A_N and sg13g2_a21oi_1 A2), so each sink's cell comes from the
SPEF's ``*D`` entry (``ipora/nets/receivers.py``). The other inputs of the cell are held at the first
levels, counting in binary over them sorted by name, under which the pin switches the output in
the kit's Liberty function (for sg13g2_mux2_1 A1 that is A0 = 0 and S = 1). The ngspice reference
drives the transistor netlist of every receiver with its output left open. The receivers'
subcircuits come from the kit's SPICE netlist, beside the deck, because the netlist that signoff
hands a bench holds the driver alone.

Our engines need the receiver as a capacitance, and the first attempt showed that one number is
not enough. With each pin at its charge over the whole swing (3.5 fF for sg13g2_mux2_1 A0 at
``tt_1p20V_25C``), the solver, the moment engine and Ceff were all 4 to 6 percent slow on every
gcd net. The same ngspice deck with those capacitors in place of the receivers was 3.6 and 4.1
percent slow on gcd_029 (rise and fall), while the charge up to the pin's 50 percent point (2.5
fF for that pin) gave the reference's driver delay to 0.1 and 0.3 percent. Most of a receiver's
charge flows in the upper half of its swing, where the output switches and its Miller
capacitance turns over.

The charge deck (``ipora/run/decks/receiver_cap.sp``) therefore reads the charge into the pin in ten
bands of the swing. It drives the pin as a net does, with a ramp of a tenth of the slew into
20 fF through the resistance that gives the slew, and integrates the pin current on a 1 fF
capacitor, so that the charge that flows while the output finishes switching falls in the band
where the pin then is. It runs at five slews from 10 to 400 ps for each edge. A band that comes
out below zero (sg13g2_xor2_1 B returns charge near the top of a rising swing) is averaged with
the bands before it until their mean is positive, which keeps the charge of the swing. In our
solver each sink's capacitance steps from band to band as its node passes each tenth of VDD
(``ipora/nets/transient.py``, with a backward-Euler step after each change), with the bands taken at
the sink's own 20 to 80 percent slew. The edge is solved again at the slews it gives until no
sink's slew moves by more than 0.5 percent, within six solutions. Ceff, the ladder and the moment
engine take each pin at its charge up to 50 percent, the mean of the two edges.

The ramp alone, with no net behind it, left the solver 5 to 7 percent fast on the falling 10 to
90 percent slew, because the tail of the Miller charge came after the ramp had ended. With the
net in the deck, the gcd nets' rows of ``signoff run signoff/ipora.toml --only spec`` on the
tree that became commit 3009aa4 (2026-12-23) came to:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - worst error on the gcd nets
     - ff_1p32V_m40C
     - tt_1p20V_25C
     - ss_1p08V_125C
     - bound
   * - solver sink delay
     - 1.36 %
     - 0.37 %
     - 0.26 %
     - 5 % or 2 ps
   * - solver net delay (1 to 5 ps)
     - 0.11 ps
     - 0.10 ps
     - 0.08 ps
     - 5 % or 2 ps
   * - solver 10 to 90 percent sink slew
     - 4.30 %
     - 4.28 %
     - 3.17 %
     - 5 % or 2 ps
   * - Ceff driver delay
     - 1.23 %
     - 0.92 %
     - 0.97 %
     - 5 % or 2 ps
   * - ladder driver delay
     - 0.84 %
     - 0.59 %
     - 0.79 %
     - 5 % or 2 ps

The slew is the closest of them to its bound, and every gcd net ended at a two-section ladder.

Wire resistance over temperature
--------------------------------

Metal resistance rises with temperature as ``R(T) = R(T0) * (1 + TC1 * (T - T0))`` with T0 =
300 K, and each layer has its own TC1. ``kit.read_metal_tc1`` reads them from section 2.13 of the
kit's process specification (SG13G2 Process Specification Rev. 1.2, through ``pdftotext
-layout``), and the run stops if the section, a value or a layer is missing. Each value comes with
the page it stands on:

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 12

   * - layer
     - name in the specification
     - TC1, ppm/K
     - page
   * - Metal1
     - TC1RSMET1
     - 3400
     - 14
   * - Metal2
     - TC1RSMET2
     - 3500
     - 14
   * - Metal3 to Metal5
     - TC1RSMET3 to TC1RSMET5
     - 3500
     - 15
   * - TopMetal1
     - TC1RSTM1
     - 3700
     - 15
   * - TopMetal2
     - TC1RSTM2
     - 3800
     - 15

At 125 C a Metal1 wire is 1.33371 times its value at T0, and at -40 C 0.77271 times.
``ipora/nets/wires.py`` scales each resistor by its own layer. For a generated net the layer comes
from the ``layer`` column of ``tests/cases/nets.csv``, which names the net's layers but not the
layer of each resistor. A net of one layer is exact, and so is a net of several layers that share
one TC1 (the branching trees use Metal2 to Metal5, all at 3500 ppm/K). A net whose layers differ
in TC1 would have every resistor held at nominal, and no net of the sample does. For a routed
SPEF the layer comes from the ``*N`` coordinates with the flow's technology LEF. A straight
segment whose resistance per micron is within 5 percent of a routing layer's RPERSQ over WIDTH,
in that layer's direction, takes its TC1. A via, a bend, a wire wider than the default and a
resistor without coordinates keep their nominal value and are listed, never scaled by a guess.
The gcd fixture's SPEF has no coordinates, so all of its resistors are held and the four gcd
nets stay at nominal resistance at every corner (``plan:part:routed-wire-layers``).

``ipora spef FILE --corner NAME`` writes the nets of a file at the corner's temperature, with a
comment line that says so, and prints each net's resistance ratio and every resistor it held.
OpenSTA applies no temperature to SPEF resistance, so it is given the file of its corner.
``tests/test_wires.py`` reads the file of ``single_rc_00`` at ``ss_1p08V_125C`` in OpenSTA with no
warning, and its ``dmp_ceff_elmore`` wire delay over that of the nominal file is the resistance
ratio, 1.343525, within 0.3 percent (the calculator's driver waveform moves a little with R).

The solver's gate
~~~~~~~~~~~~~~~~~

Each driver bench runs every sample net that has wire resistance of known layer a second time
with its wires at the corner's temperature. The ngspice reference writes each resistor with its
nominal value and a ``tc1`` from ``REFERENCE_TC1_PPM`` in ``ipora/benches/bench_points.py``, a copy of the
table above, and lets ngspice apply ``.temp``. The resistors take a model with ``tnom=26.85``,
because ngspice's own TNOM is 27 C and would put T0 0.15 K off (133.320 against 133.371 ohm for
100 ohm of Metal1 at 125 C, ``tests/test_bench_points.py::test_ngspice_applies_tc1_from_300_k``).
Our solver runs on the net scaled by our reader. The reference therefore uses neither our reader
nor our scaling, and a separate test holds the reader to the constant. The row
``solver_wire_t_delay`` holds the worst sink delay error to 5 percent or 2 ps at all three kit
corners, and the bench prints the largest change of the reference's sink delay from the nominal
wires, with its sign.

``.ci/run`` on a clean clone of commit 3ec10e5 (2026-12-23) gave these worst ratios of error to
bound, with the largest change of the ngspice sink delay from the nominal wires:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - bench
     - ff_1p32V_m40C
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - sg13g2_dfrbpq_1 Q
     - 0.106 (-66.6 ps)
     - 0.024 (-11.6 ps)
     - 0.018 (+88.6 ps)
   * - sg13g2_dfrbp_2 Q
     - 0.154 (-75.3 ps)
     - 0.071 (-13.4 ps)
     - 0.075 (+95.0 ps)
   * - sg13g2_dfrbp_2 Q_N
     - 0.153 (-75.0 ps)
     - 0.144 (-13.4 ps)
     - 0.150 (+95.0 ps)

The row holds 18 nets at ``tt_1p20V_25C`` and 7 at the other corners, where the sample is the
subset of eight nets less the lumped one. The four gcd nets of the sg13g2_dfrbpq_1 bench are held
at nominal and left out of the row.

The fault bench runs resistive_line_01, a 1,929 ohm Metal1 line, the same way. Two deliberate
bugs name its row ``solver_fault_dfrbpq_1_q_wire_t_delay``: ``wire_tc1_sign`` inverts the sign of
TC1 in our scaling, and ``wire_tc1_reader_sign`` inverts it in the reader, which the reference
does not use. In the same run the clean bench's sink delay on the line was within 0.5 ps of
ngspice at ``ss_1p08V_125C``, where the wires add 88.6 ps. With ``wire_tc1_sign`` our sink delay
there was 2,463.1 ps against the reference's 2,621.9 ps (-158.8 ps, ratio 1.21), and at
``ff_1p32V_m40C`` 126.2 ps long (ratio 2.23), so the row failed at both corners. At
``tt_1p20V_25C`` the line is 0.6 percent below its 300 K value and the fault moves it by 4.1 ps
only (ratio 0.04).

OpenSTA beside our engines
--------------------------

``ipora dcalc FILE.spef --net NAME`` and the driver bench run OpenSTA 3.1.0 on one net at a time
(``ipora/opensta/dcalc.py``, ``sta/dcalc.tcl``). OpenSTA reads our Liberty of the corner, a wrapper
netlist of the driver and a receiver on every sink, and the net's SPEF, and the clock port gets
the bench's clock slew with a propagated clock, since OpenSTA gives an ideal clock no slew. The
driver's delay and slew come from ``report_dcalc`` and the timing graph, and each sink's arrival
and slew from ``get_property`` after that report, because ``report_dcalc`` prints no wire arc and
reading the property first crashed OpenSTA. Every warning or error of OpenSTA fails the run, and
so does a line that the parser does not know. The wrapper names the driver ``drv`` and the
receivers ``r1`` to ``rN``, because routed names such as ``_165_/_160_`` are no plain Verilog
names and a bench drives one net from either output of sg13g2_dfrbp_2. The SPEF is read without
``-reduce``, with which ``dmp_ceff_two_pole`` and ``arnoldi`` gave every sink the driver pin's
arrival. Our Liberty and the kit's declare 20 and 80 percent slew thresholds, so OpenSTA's slews
are compared with the reference's 20 to 80 percent slew.

A sink's delay is its arrival less the arrival of the input edge that launched the driver's
output, which is the driver pin's arrival less the arc's delay. For a flip-flop that is the
rising clock at time zero. The clock gate's falling GCLK follows the falling clock, which OpenSTA
places half of the 10 ns period later, so its sinks' falling arrivals were 5 ns late (an error of
about 1,500 percent in the first bench at tt_1p20V_25C) until the launch was taken off. The
latch's data arc has no clock edge to start from, so for it the enable is held high by
``set_case_analysis``, the clock has no source, and D gets an input delay of zero and the bench's
slew. ``tests/test_dcalc.py`` holds both cases: the latch's driver delay at a lumped load is the
D table's, not the GATE table's, and the clock gate's falling sinks are timed from 5 ns.

The calculators are ``dmp_ceff_elmore``, ``dmp_ceff_two_pole`` and ``arnoldi``. ``ccs_ceff`` and
``prima`` need current-source tables, which our Liberty does not carry yet (without them
``ccs_ceff`` crashed OpenSTA and ``prima`` gave the arrivals of ``dmp_ceff_elmore``), and they
stand in ``signoff/pending``. A wire delay of exactly zero is kept as the calculator's figure with
a note. A sink without a finite arrival keeps no figure and is counted
(``opensta_CALCULATOR_sinks_without_figure``): ``dmp_ceff_two_pole`` gave ``-inf`` at the sinks of
the lumped nets, whose 0 ohm resistors it does not take.

OpenSTA 3.1.0 links an instance to the first library read that holds its cell but times it with
the last one, and it warns (1110 and 1111) on every cell that two libraries both hold. A routed
net's receivers are therefore read from a copy of the kit's Liberty that holds the receiver cells
alone, read before ours, and ``tests/test_dcalc.py`` holds that the driver is timed with our
library. Reading the kit's whole Liberty beside ours stays an expected failure of that test, and
``signoff/pending`` lists it.

The bench compares each calculator with the same ngspice runs as our engines, against the Ceff
reference, in which the other output of sg13g2_dfrbp_2 drives a copy of the net in OpenSTA too.
The figures are printed (``opensta_*`` stretch rows), not gated. ``reports/opensta.md`` gives
them per output and corner with text histograms, and ``ipora report`` writes the same histograms
as PNG files under ``build/reports``. In the spec run named above, over the three outputs:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - worst / median error, %
     - ff_1p32V_m40C
     - tt_1p20V_25C
     - ss_1p08V_125C
   * - driver delay, our Ceff
     - 4.98 / 1.63
     - 4.27 / 1.41
     - 3.25 / 0.91
   * - driver delay, dmp_ceff_elmore
     - 11.88 / 0.54
     - 16.75 / 0.38
     - 5.00 / 0.28
   * - driver delay, dmp_ceff_two_pole
     - 11.88 / 0.54
     - 16.75 / 0.38
     - 5.00 / 0.28
   * - driver delay, arnoldi
     - 40.48 / 3.84
     - 91.62 / 3.73
     - 16.32 / 3.01
   * - sink delay, our solver
     - 1.36 / 0.11
     - 0.99 / 0.11
     - 0.76 / 0.16
   * - sink delay, moment engine
     - 36.88 / 3.98
     - 41.43 / 6.01
     - 18.87 / 1.88
   * - sink delay, dmp_ceff_elmore
     - 7.78 / 0.61
     - 10.08 / 0.24
     - 4.27 / 0.14
   * - sink delay, dmp_ceff_two_pole
     - 9.13 / 0.38
     - 14.37 / 0.22
     - 4.43 / 0.11
   * - sink delay, arnoldi
     - 13.20 / 1.33
     - 20.97 / 1.73
     - 11.74 / 1.18
   * - sink slew, our solver
     - 1.86 / 0.02
     - 3.93 / 0.03
     - 2.32 / 0.03
   * - sink slew, moment engine
     - 23.71 / 6.27
     - 21.23 / 3.82
     - 19.26 / 2.26
   * - sink slew, dmp_ceff_elmore
     - 17.57 / 3.01
     - 25.10 / 2.10
     - 13.32 / 1.60
   * - sink slew, dmp_ceff_two_pole
     - 31.06 / 5.58
     - 30.33 / 3.91
     - 13.89 / 1.85
   * - sink slew, arnoldi
     - 19.10 / 3.31
     - 23.42 / 3.51
     - 19.33 / 2.23

The dmp calculators are exact to a few tenths of a percent on most nets and miss on the long
resistive lines behind a strong driver, where their pi is the limit that our ladder removed.
``arnoldi`` gives a driver delay of up to 92 percent off on nets with no capacitance at the
driver pin. On the gcd nets OpenSTA is 3 to 4 percent slow on every delay, at every corner. That
is a difference of load, not of calculator. OpenSTA takes each receiver pin at the kit's
capacitance (3.10 fF for sg13g2_mux2_1 A0 at ``tt_1p20V_25C``, against 2.45 fF to the 50 percent
point in our deck), and ``reports/opensta.md`` prints both beside each sink.

The worst-sink report
---------------------

``ipora report worst-sink BENCH.json ...`` writes, for each output, corner, net, edge and engine
(ngspice, our solver, the moment engine and each OpenSTA calculator), the slowest and the fastest
sink with their clock-to-sink delays, as ``worst-sink.txt`` and ``worst-sink.csv``. Sinks whose
delays print the same at 0.01 ps are a tie, and all of them are named, joined by ``=``. An engine
that reports other sinks than ngspice fails the report.
