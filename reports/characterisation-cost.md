# Characterisation cost

Run: `.ci/run` on a clean clone of commit f64c55f with an empty HOME, pinned to two cores
(`taskset -c 0,1`), on 2026-12-22. The figures come from `build/reports/summary.json` and the
per-cell reports that `ipora run --config config/ci.toml` wrote in that run. CPU time is the
user and system time of the ngspice processes and of the Python process.

## Per cell and corner

| cell | corner | runs | edges | core-seconds | core-seconds per edge | print-step check (edges, core-seconds) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | tt_1p20V_25C | 181 | 268 | 288 | 1.07 | 24, 24 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | 382 | 502 | 591 | 1.18 | 24, 30 |
| total | | 603 | 818 | 933 | 1.14 | |

The edges of sg13g2_dfrbpq_1 are the 70 grid points of the clock arc (2 edges each) and of the
reset arc (1 edge, one side state), 16 screening runs, 22 refinement checks and 6 capacitance
runs. sg13g2_dfrbp_2 costs about twice as much because its slowest reset state changes over the
grid, so three states were measured over the whole reset grid, and refinement added a load column
at 12.2 fF to the clock arc.

## Print step

The print step, which ngspice also takes as its largest time step, is 1 ps at zero load and grows
by 0.2 ps per fF up to 5 ps. We chose it from runs of sg13g2_dfrbpq_1 at 18.6 ps input slew:

| print step | Q rise transition at 1 fF | Q rise delay at 1 fF | CPU for one run |
|---|---|---|---|
| 0.5 ps | 16.41 ps | 146.52 ps | 2.7 s |
| 1 ps | 16.43 ps | 146.52 ps | 1.5 s |
| 5 ps | 17.48 ps | 146.34 ps | 0.4 s |

A fixed 5 ps step kept delays within 0.2 percent but put the small-load transitions about 1 ps
high. A 10 ps cap moved the CLK to Q fall delay at 18.6 ps and 64.8 fF by 0.27 percent when
halved. With the chosen steps, halving them at the fastest point and at the first load where the
step is capped moved no delay by more than 0.2 percent and no transition by more than
0.5 percent, for both arcs of both cells (`tests/test_ngspice.py` and the check at the start of
each cell in `ipora run`).

## Wall time

The whole `.ci/run` took 10 min 1 s on two cores: 48 s of unit tests, 8 min 10 s of
characterisation, and about one minute for installing packages and `signoff run`. On the eight
cores of the same machine it took 3 min 32 s (commit 48b456f, before the print-step change).

## Against the budget

The plan assumed 0.55 core-seconds per edge at a 5 ps step. We measure 1.07 to 1.18, about twice
that, because the large loads need long settling windows: a run at 1.5 pF costs three to five
times one at 1 fF. At this rate the plan's 4,400 edges for five cells at three kit corners would
take about 84 core-minutes of characterisation, against the 40 budgeted, and CI as a whole would
pass 100 core-minutes. The present sample of two cells at one corner takes 16 core-minutes and
fits. Before the other cells and corners join the CI sample, either the edge cost must come down
(settling windows sized from each cell's measured drive, and a larger step where the halving
check allows it) or the sample must be narrowed in `config/ci.toml` with the figure that forced
it. `budget_edges` in `config/ci.toml` stops a run at 2,400 edges, about 45 core-minutes at the
measured rate.
