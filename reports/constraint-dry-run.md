# Constraint runs counted on the kit's tables

Every figure below comes from `ipora constraints dry-run`, run on the work tree of commit bb299e2. The tables are those of the kit's Liberty at each corner named. The dry run needs no ngspice, and each cell takes about a second on one core.

## The dry run

The dry run reads one cell's constraint groups from the kit's Liberty of a corner. For each constrained pin and group of our plan, it takes the `rise_constraint` and `fall_constraint` tables on `CONSTRAINT_4x4`, whose `index_1` is the constrained pin's slew and `index_2` the related pin's. For each minimum pulse width it takes the one-dimensional tables over the pin's own slew. A missing group, a garbled table or a template whose `variable_1` is not `constrained_pin_transition` stops the run, and the error names the cell and pin. The kit's tables are only the stand-in for ngspice here. None of their values goes into our Liberty.

Each point is searched with the project's bisection. A trial passes when the offset, or the pulse width, lies on the passing side of the kit's value at that point. The search resolves to 1 ps under the cap of 14 steps, widens a bracket by at most four doublings, and takes its seed from the two nearest measured neighbours. No pulse is run below its full ramp, slew / 0.6. A seed through two neighbours opens a 32 ps bracket. A seed from a single neighbour, or the starting guess at a table's first point, has no slope to go by, so it opens 64 ps, which four doublings carry to 1.024 ns. The starting guess is an offset of 0 ps, or a pulse at its floor. The command checks that every written value lies within 1 ps of the kit's value on its passing side. A failed search is listed by its point, and the command then exits with an error.

A two-dimensional table is measured from its slowest corner, index_1 outer and both indices falling. The seeds use only the measured points on a point's own row and column, so any order that reaches a point after the points beyond it on both lines gives the same seeds, and only the starting corner matters. The slew index widens toward slow slews (18.6, 516, 1,263 and 2,507 ps). Measured from the slow end, each extrapolation reaches less far than the spacing of the pair that it extrapolates from, whereas from the fast end it reaches up to 1.7 times as far. Pulse widths run from the fastest slew up in either order. Their floor rises with the slew, so a seed taken from a slower neighbour would lie far above a faster point's floor.

A run is priced at the cell's measured cost per run at the corner. `--report` takes that cost from the cell's characterisation report, `build/reports/CORNER/CELL.json`, as its core-seconds over its runs. A report in which any counted runs took no CPU time was reused from earlier folders, and the command refuses it. The two-core wall time assumes 86 percent core use, the figure measured on the last two-core CI run (design review, finding 11).

## The CI sample: sg13g2_dfrbpq_1 at tt_1p20V_25C

Command: `ipora constraints dry-run --cell sg13g2_dfrbpq_1 --corner tt_1p20V_25C --cost-s-per-run 1.25`.

No characterisation report lies under `build/reports` of this work tree, so the price was given on the command line. It is the architecture's 1.25 core-seconds a run, which is also the idle-machine CI sample in `reports/characterisation-cost.md` (297 core-seconds over 237 runs).

The kit's tables give the 108 points that CI will hold. These are 64 for the setup and hold of D on both edges, 16 each for the recovery and removal of RESET_B, and 4 slews each for CLK high, CLK low and RESET_B low.

| pin | group | table | points | runs | runs a point | core-minutes |
|---|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 16 | 143 | 8.94 | 2.98 |
| D | setup_rising | fall_constraint | 16 | 148 | 9.25 | 3.08 |
| D | hold_rising | rise_constraint | 16 | 137 | 8.56 | 2.85 |
| D | hold_rising | fall_constraint | 16 | 143 | 8.94 | 2.98 |
| RESET_B | recovery_rising | rise_constraint | 16 | 137 | 8.56 | 2.85 |
| RESET_B | removal_rising | rise_constraint | 16 | 136 | 8.50 | 2.83 |
| CLK | min_pulse_width | rise_constraint (high) | 4 | 11 | 2.75 | 0.23 |
| CLK | min_pulse_width | fall_constraint (low) | 4 | 12 | 3.00 | 0.25 |
| RESET_B | min_pulse_width | fall_constraint (low) | 4 | 12 | 3.00 | 0.25 |
| total | | | 108 | 879 | 8.14 | 18.3 |

No search failed, and 99 of the 108 written values lie within 1 ps above the kit's. That comes to 18.3 core-minutes, or 10.6 two-core wall minutes. The search alone therefore already passes the Budgets row of 10 two-core minutes, which was meant to cover these constraints and signoff's 2 runs a group as well.

The remaining nine points are the three pulses at 516, 1,263 and 2,507 ps, where the kit's widths (852.1, 2,085.0 and 4,138.2 ps) lie below the full ramp (860.6, 2,105.0 and 4,179.0 ps). Each of those searches passes at its floor in one run and would be written 8.5, 20.0 and 40.8 ps above the kit. A linear full-swing ramp of our shape cannot make a pulse as narrow as the kit's there, and these nine points are where the count is least sure. If our cell needs more than its full ramp at those nine points, each costs about as much as a seeded point, which is about 60 runs more.

The characterisation report of commit 7cde917's CI sample, made while other runs shared the machine, gives 1.98 core-seconds a run (469 core-seconds over 237 runs). Priced with it through `--report`, the same 879 runs come to 29.0 core-minutes and 16.9 two-core wall minutes.

## The five cells at tt_1p20V_25C

Command: `ipora constraints dry-run --cell CELL --corner tt_1p20V_25C --cost-s-per-run X`. No cell has a report under `build/reports`, so every price was given by hand.

The prices of sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_slgcp_1 are those of the idle-machine CI sample in `reports/characterisation-cost.md` (461 core-seconds over 442 runs, 126 over 209, and 84 over 145). sg13g2_sdfbbp_1's price is from its run alone on an idle machine in the same report (2,371 core-seconds over 1,980 runs). Its sweep report reused its pilot runs, and the command refuses that report.

| cell | points | runs | runs a point | at floor | core-seconds a run | core-minutes | two-core wall minutes |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | 108 | 879 | 8.14 | 9 | 1.25 | 18.3 | 10.6 |
| sg13g2_dfrbp_2 | 108 | 876 | 8.11 | 9 | 1.04 | 15.2 | 8.8 |
| sg13g2_sdfbbp_1 | 272 | 2,374 | 8.73 | 12 | 1.20 | 47.5 | 27.6 |
| sg13g2_dlhq_1 | 68 | 538 | 7.91 | 3 | 0.60 | 5.4 | 3.1 |
| sg13g2_slgcp_1 | 136 | 1,114 | 8.19 | 6 | 0.58 | 10.8 | 6.3 |
| total | 692 | 5,781 | 8.35 | 39 | | 97.1 | 56.5 |

No search failed. All points that are not at a pulse floor were written within 1 ps above the kit's value. The 97 core-minutes sit close to the architecture's estimate of about 90 a corner. The kit's sg13g2_sdfbbp_1 also has `non_seq_setup_rising` and `non_seq_hold_rising` of SET_B against RESET_B, which are not in our plan. The command names them and does not count them.

## The order and the other kit corners

Measured from the fastest corner (`--order fastest-first`), the same tables take 6,162 runs at tt_1p20V_25C, 6.6 percent more. Per cell that is 928, 932, 2,533, 571 and 1,198 runs, in the order of the table above.

The same rules find every point at the other five kit corners as well (`--cost-s-per-run 1`, runs only).

| corner | sg13g2_dfrbpq_1 | sg13g2_dfrbp_2 | sg13g2_sdfbbp_1 | sg13g2_dlhq_1 | sg13g2_slgcp_1 | failed |
|---|---|---|---|---|---|---|
| ss_1p08V_125C | 943 | 950 | 2,501 | 586 | 1,212 | 0 |
| ff_1p32V_m40C | 818 | 818 | 2,183 | 502 | 1,045 | 0 |
| tt_1p50V_25C | 794 | 793 | 2,086 | 501 | 1,022 | 0 |
| ss_1p35V_125C | 857 | 862 | 2,275 | 507 | 1,089 | 0 |
| ff_1p65V_m40C | 776 | 775 | 2,039 | 487 | 1,005 | 0 |
