Characterisation design
=======================

We measure every arc of a cell by transient runs of the kit's transistor netlist in ngspice, one
run per grid point and side state, and write the measured values unchanged into Liberty. This
page describes the decks, the side states, the grid and its refinement as built for the
flip-flops with asynchronous reset, sg13g2_dfrbpq_1 and sg13g2_dfrbp_2.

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
``ipora/decks/pin_cap.sp`` for capacitance. All use ``method=gear`` and the print step of
``config/ci.toml``, which ngspice also takes as its largest time step.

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

Every output is checked to sit within 2 percent of its old rail when a measured edge starts, so
a window too short for a slow edge fails the run instead of giving a wrong number. The window
after an edge is the ramp plus 1 ns plus ``settle_ns_per_pf`` times the load.

Side states
-----------

The clock arc has no free side state: D sets the output edge and RESET_B must be high. The reset
arc has four, CLK and D each low or high. They are screened at the four corners of the grid, and
each state that is slowest for some output at some grid corner is measured over the whole grid.
Every table then takes its largest value over those states, point by point. On sg13g2_dfrbpq_1
one state (CLK high, D low) is slowest everywhere. On sg13g2_dfrbp_2 the slowest state changes
with slew and load, so three states are measured. The delays of every state at the grid corners
are kept in the run report.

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

Before each cell is measured, each arc deck runs at the fastest grid point (18.6 ps, 1 fF) with
the print step and with half of it. The run stops if any delay moves by more than 0.2 percent.
``tests/test_ngspice.py`` holds the same rule for both arc decks of both cells and for the
capacitance deck.

A run is bounded by ``budget_edges``, counted in measured edges over all cells and corners of
the sample. The clock deck counts two edges, the reset and capacitance decks count one and two.
``reports/characterisation-cost.md`` gives the measured cost.
