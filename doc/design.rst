Characterisation design
=======================

We measure every arc of a cell by transient runs of the kit's transistor netlist in ngspice, one
run per grid point and side state, and write the measured values unchanged into Liberty. This
page describes the decks, the side states, the grid and its refinement as built for the five
drivers: the flip-flops sg13g2_dfrbpq_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, the latch
sg13g2_dlhq_1 and the clock gate sg13g2_slgcp_1.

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
``.subckt`` block cut from the kit netlist unchanged, and the kit's ``.spiceinit`` with
``set num_threads=1`` appended. The templates are ``ipora/decks/arc.sp`` for delay and slew and
``ipora/decks/pin_cap.sp`` for capacitance. All use ``method=gear`` and ``autostop``, which ends a
run once its last measure is taken. The print step, which ngspice also takes as its largest time
step, is sized per cell and corner as described under "Print step and budget".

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

Each arc is a set of side states, and each state a pin sequence (``ipora/arcs.py``). The clock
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

All tables of one arc share an index, because one run measures them together. Each round takes
the ``midpoints_per_table`` interval midpoints of each table whose end points lie furthest off
the line through their neighbours, and runs them directly. Where bilinear interpolation misses a
direct run by more than 5 percent or 2 ps, the midpoint joins that axis and the new row or column
is measured. After ``refinement_rounds`` rounds a last set of checks runs, and any miss left is
reported. The check runs never enter a table.

Print step and budget
---------------------

The print step is 0.6 ps plus 0.08 of the fastest output's time constant at the load, from the
pilot, up to 4 ps. Before each cell is measured, each arc deck runs at the fastest grid point
(18.6 ps, 1 fF) and at the first load whose step is capped, with the print step and with half of
it. The run stops if any delay moves by more than 0.2 percent or any transition by more than
0.5 percent. ``tests/test_ngspice.py`` holds the rule at ff_1p32V_m40C for the flip-flop, the
latch and the clock gate, and for the capacitance deck. A run that ngspice stops with a time step
too small is made once more at 0.9 of its print step.

A run is bounded by ``budget_edges``, counted in measured edges over all cells and corners of
the sample. The clock deck counts two edges, the reset and capacitance decks count one and two.
``reports/characterisation-cost.md`` gives the measured cost.

Nets and moments
----------------

A net is an RC tree rooted at its driver pin (``ipora/rc.py``), with a resistor on the edge to
each node's parent and a grounded capacitor at each node, in ohm and fF at 300 K. The SPEF reader
takes what our generator writes and OpenSTA reads: ``*D_NET`` with ``*CONN``, ``*CAP`` and
``*RES``, in PS or NS, FF or PF and OHM or KOHM. Name maps, coupling capacitors, reduced nets and
other units are refused with the file and line, and so are a loop, a pin or node with no
resistive path to the driver, a net with no driver or two, and a stated total that disagrees
with the capacitors.

``ipora cases`` writes ``tests/cases`` from fixed seeds, one SPEF file per net and the manifest
``nets.csv``. Wire resistance is ``RPSQ / WMIN`` of the layer from the kit's ITF (0.6875 ohm per
micron on Metal1) and wire capacitance 0.2 fF per micron. The SPEF holds the wire alone, because
OpenSTA adds the pin capacitance of each sink from the Liberty.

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

``ipora/moments.py`` computes the first and second moments of every node in two passes. The
capacitance downstream of each node is summed from the leaves up, and the Elmore delay is summed
from the driver down as the resistance times that capacitance. The second moment repeats the same
with each capacitor weighted by its node's Elmore delay. The step-response slew between
fractions ``low`` and ``high`` is ``ln((1 - low) / (1 - high)) * sqrt(2 m2 - m1^2)``, which is the
exact 10 to 90 percent time of a single pole with ``ln(9)``. ``ipora moments FILE.spef`` prints a
row per sink and marks the near and the far sink.
