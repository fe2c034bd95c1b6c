# Characterisation cost

CPU time is the user and system time of the ngspice processes and, before the job list, of the Python process, as
`ipora run` records it in `build/reports/summary.json`. A measured edge is one output edge that a
run times. The figures below come from three runs on 2026-12-22 on this eight-core machine, on
the working tree of the commit that adds this report: the four-cell CI sample with seven workers
on an otherwise idle machine, the five cells with eight and then six workers while a two-core CI
run shared the machine, and a timed two-core `.ci/run`.

## Step control

The runs now let ngspice's truncation-error control set the time step (`config/ci.toml`,
design page "Step control and budget"). Before a cell is measured at a corner, the step check
runs each arc at the fastest and the slowest grid point as set, with half the largest step and
with `reltol` ten times tighter, and tightens the setting until no delay or transition moves by
more than 0.2 percent. At `reltol = 1e-4` tightening moved some transition by 0.22 to
0.37 percent on every cell and corner but sg13g2_slgcp_1 at ff_1p32V_m40C (0.13 percent), so the
other fourteen ran at `reltol = 3.16e-5`, where the worst move of either variant was 0.08 to
0.16 percent. No halving of the largest step was needed: halving 20 ps moved no figure by more
than 0.17 percent. The capacitance check tightened `reltol` in the same way on all but one cell
and corner, and its worst move after that was 0.20 percent (sg13g2_sdfbbp_1 at tt_1p20V_25C,
0.195). The check's figures for every arc are in the cell's run report
(`step_check`).

## The CI sample

`IPORA_JOBS=7 ipora run --config config/ci.toml`, with nothing else running: 12 minutes of wall
time. The first sweep's cost per edge (print step up to 4 ps, `method=gear`, four refinement
midpoints per table, 0.3 ns set-up gaps) is beside each row, from the previous version of this
report.

| cell | corner | runs | edges | core-seconds | per edge | first sweep, per edge | step-check edges | step-check core-seconds |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | ff_1p32V_m40C | 237 | 350 | 261 | 0.75 | 1.03 | 39 | 36 |
| sg13g2_dfrbp_2 | ff_1p32V_m40C | 391 | 525 | 374 | 0.71 | 1.05 | 39 | 36 |
| sg13g2_dlhq_1 | ff_1p32V_m40C | 215 | 430 | 126 | 0.29 | 0.52 | 52 | 21 |
| sg13g2_slgcp_1 | ff_1p32V_m40C | 188 | 376 | 77 | 0.21 | 0.54 | 14 | 5 |
| sg13g2_dfrbpq_1 | tt_1p20V_25C | 237 | 353 | 297 | 0.84 | 1.22 | 39 | 50 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | 442 | 613 | 461 | 0.75 | 1.16 | 39 | 38 |
| sg13g2_dlhq_1 | tt_1p20V_25C | 209 | 418 | 126 | 0.30 | 0.66 | 52 | 23 |
| sg13g2_slgcp_1 | tt_1p20V_25C | 145 | 290 | 84 | 0.29 | 0.68 | 26 | 10 |
| sg13g2_dfrbpq_1 | ss_1p08V_125C | 229 | 343 | 280 | 0.82 | 1.82 | 39 | 51 |
| sg13g2_dfrbp_2 | ss_1p08V_125C | 421 | 589 | 499 | 0.85 | 1.36 | 39 | 49 |
| sg13g2_dlhq_1 | ss_1p08V_125C | 206 | 412 | 134 | 0.33 | 0.70 | 52 | 27 |
| sg13g2_slgcp_1 | ss_1p08V_125C | 140 | 280 | 75 | 0.27 | 0.76 | 26 | 11 |
| total | | 3,060 | 4,979 | 2,795 | 0.56 | | | |

Per corner, the mean cost per edge of these four cells fell from 0.80 to 0.50 core-seconds at
ff_1p32V_m40C (994 core-seconds over 1,236 edges in the first sweep, 838 over 1,681 now), from
0.96 to 0.58 at tt_1p20V_25C (1,200 over 1,254; 968 over 1,674) and from 1.22 to 0.61 at
ss_1p08V_125C (1,652 over 1,350; 988 over 1,624). Over the sample it fell from 1.18 core-seconds
per edge (4,522 core-seconds, the CI run that the previous version of this report measured) to
0.56 (2,795 core-seconds for 4,979 edges). The aim of 0.5 was reached at ff_1p32V_m40C only.
The step check, the pilot runs included, took 357 of the 2,795 core-seconds.

The same runs cost more CPU time on a busy machine. The five-cell run below repeated the
sample's runs one for one (the same runs and edges for each cell and corner) while ten ngspice
processes shared eight cores, and sg13g2_dfrbpq_1 at ff_1p32V_m40C took 349 core-seconds there
against 261 here.

## The five cells at the three kit corners

`ipora run` with the settings of `config/ci.toml` and all five cells, eight workers, then six
while a timed CI run took two cores: 49 minutes of wall time. The machine was oversubscribed for
most of it, so the core-seconds here are about a third higher than on an idle machine. The first sweep's figures (print
step up to 4 ps, `method=gear`, four refinement midpoints per table, 0.3 ns set-up gaps) are
beside each row, from the previous version of this report.

| cell | corner | runs | edges | core-seconds | per edge | first sweep: edges, core-seconds, per edge | step-check edges | reltol |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | ff_1p32V_m40C | 237 | 350 | 349 | 1.00 | 279, 288, 1.03 | 39 | 3.16e-05 |
| sg13g2_dfrbp_2 | ff_1p32V_m40C | 391 | 525 | 670 | 1.28 | 385, 403, 1.05 | 39 | 3.16e-05 |
| sg13g2_sdfbbp_1 | ff_1p32V_m40C | 1209 | 1392 | 2043 | 1.47 | 816, 1185, 1.45 | 52 | 3.16e-05 |
| sg13g2_dlhq_1 | ff_1p32V_m40C | 215 | 430 | 199 | 0.46 | 352, 183, 0.52 | 52 | 3.16e-05 |
| sg13g2_slgcp_1 | ff_1p32V_m40C | 188 | 376 | 110 | 0.29 | 220, 120, 0.54 | 14 | 0.0001 |
| sg13g2_dfrbpq_1 | tt_1p20V_25C | 237 | 353 | 407 | 1.15 | 279, 340, 1.22 | 39 | 3.16e-05 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | 442 | 613 | 644 | 1.05 | 429, 496, 1.16 | 39 | 3.16e-05 |
| sg13g2_sdfbbp_1 | tt_1p20V_25C | 1980 | 2633 | 4051 | 1.54 | 1281, 2165, 1.69 | 52 | 3.16e-05 |
| sg13g2_dlhq_1 | tt_1p20V_25C | 209 | 418 | 253 | 0.60 | 352, 231, 0.66 | 52 | 3.16e-05 |
| sg13g2_slgcp_1 | tt_1p20V_25C | 145 | 290 | 137 | 0.47 | 194, 133, 0.68 | 26 | 3.16e-05 |
| sg13g2_dfrbpq_1 | ss_1p08V_125C | 229 | 343 | 432 | 1.26 | 361, 657, 1.82 | 39 | 3.16e-05 |
| sg13g2_dfrbp_2 | ss_1p08V_125C | 421 | 589 | 768 | 1.30 | 439, 597, 1.36 | 39 | 3.16e-05 |
| sg13g2_sdfbbp_1 | ss_1p08V_125C | 1391 | 1950 | 3125 | 1.60 | 1515, 3288, 2.17 | 52 | 3.16e-05 |
| sg13g2_dlhq_1 | ss_1p08V_125C | 206 | 412 | 188 | 0.46 | 348, 245, 0.70 | 52 | 3.16e-05 |
| sg13g2_slgcp_1 | ss_1p08V_125C | 140 | 280 | 112 | 0.40 | 202, 153, 0.76 | 26 | 3.16e-05 |
| total | | 7640 | 10954 | 13490 | 1.23 | | | |

On this busy machine the cost per edge fell by 13 percent over the five cells (1.41 to 1.23
core-seconds), most at ss_1p08V_125C, where the long settling windows were stepped at the print step before. The
number of edges rose by 47 percent, for two reasons. Refinement now checks every point where a
table's second differences predict more than a quarter of the bound, and it found and added real
misses that four midpoints per table had not checked: the transitions of sg13g2_sdfbbp_1 and
sg13g2_dfrbp_2 bend along the load between 1 and 23.4 fF by more than 5 percent or 2 ps. And
every set-up gap is now 1 ns, the fix for the first sweep's miss (design page, "The first
sweep's miss"). The signoff of this run's libraries (`signoff run signoff/sweep.toml` on them)
ended in SIGNOFF PASS, with arcs 327 of 327 and kit median errors of 2.47, 2.37 and 2.17 percent
at ff, tt and ss. sg13g2_sdfbbp_1 at ss_1p08V_125C, left out of the first sweep's library, now
passes.

The aim of 0.5 core-seconds per edge was not reached over the whole CI sample (0.56, above). The
time goes into the edges themselves:
a run places about 300 time points around every input edge, set-up edges included, and each
costs about 3 Newton iterations of the PSP devices. Tolerances loose enough to halve the cost
(`reltol = 1e-3`, or `chgtol = 1e-16`) move figures by 0.3 to 2 percent.

## Refinement runs per arc

Check runs are the points checked in all rounds times the side states measured, from the same
run. "misses" counts table entries past the bound at the points checked.

| cell | corner | arc | states | rounds | points | check runs | misses | final grid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | ff_1p32V_m40C | CLK-rising_edge | 1 | 1 | 21 | 21 | 0 | 7 x 10 |
| sg13g2_dfrbpq_1 | ff_1p32V_m40C | RESET_B-clear | 1 | 1 | 25 | 25 | 0 | 7 x 10 |
| sg13g2_dfrbp_2 | ff_1p32V_m40C | CLK-rising_edge | 1 | 1 | 36 | 36 | 0 | 7 x 10 |
| sg13g2_dfrbp_2 | ff_1p32V_m40C | RESET_B-clear | 2 | 1 | 44 | 88 | 0 | 7 x 10 |
| sg13g2_sdfbbp_1 | ff_1p32V_m40C | CLK-rising_edge | 1 | 2 | 51 | 51 | 13 | 7 x 11 |
| sg13g2_sdfbbp_1 | ff_1p32V_m40C | RESET_B-clear | 2 | 1 | 33 | 66 | 0 | 7 x 10 |
| sg13g2_sdfbbp_1 | ff_1p32V_m40C | SET_B-preset | 2 | 3 | 201 | 402 | 20 | 14 x 12 |
| sg13g2_dlhq_1 | ff_1p32V_m40C | GATE-rising_edge | 1 | 1 | 22 | 22 | 0 | 7 x 10 |
| sg13g2_dlhq_1 | ff_1p32V_m40C | D-combinational | 1 | 1 | 18 | 18 | 0 | 7 x 10 |
| sg13g2_slgcp_1 | ff_1p32V_m40C | CLK-combinational | 1 | 2 | 77 | 77 | 2 | 8 x 11 |
| sg13g2_dfrbpq_1 | tt_1p20V_25C | CLK-rising_edge | 1 | 1 | 21 | 21 | 0 | 7 x 10 |
| sg13g2_dfrbpq_1 | tt_1p20V_25C | RESET_B-clear | 1 | 1 | 22 | 22 | 0 | 7 x 10 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | CLK-rising_edge | 1 | 2 | 76 | 76 | 9 | 7 x 11 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | RESET_B-clear | 2 | 1 | 51 | 102 | 0 | 7 x 10 |
| sg13g2_sdfbbp_1 | tt_1p20V_25C | CLK-rising_edge | 2 | 2 | 172 | 344 | 13 | 13 x 11 |
| sg13g2_sdfbbp_1 | tt_1p20V_25C | RESET_B-clear | 2 | 1 | 29 | 58 | 0 | 7 x 10 |
| sg13g2_sdfbbp_1 | tt_1p20V_25C | SET_B-preset | 3 | 3 | 222 | 666 | 12 | 11 x 12 |
| sg13g2_dlhq_1 | tt_1p20V_25C | GATE-rising_edge | 1 | 1 | 20 | 20 | 0 | 7 x 10 |
| sg13g2_dlhq_1 | tt_1p20V_25C | D-combinational | 1 | 1 | 14 | 14 | 0 | 7 x 10 |
| sg13g2_slgcp_1 | tt_1p20V_25C | CLK-combinational | 1 | 1 | 35 | 35 | 0 | 7 x 10 |
| sg13g2_dfrbpq_1 | ss_1p08V_125C | CLK-rising_edge | 1 | 1 | 16 | 16 | 0 | 7 x 10 |
| sg13g2_dfrbpq_1 | ss_1p08V_125C | RESET_B-clear | 1 | 1 | 16 | 16 | 0 | 7 x 10 |
| sg13g2_dfrbp_2 | ss_1p08V_125C | CLK-rising_edge | 1 | 2 | 70 | 70 | 2 | 7 x 11 |
| sg13g2_dfrbp_2 | ss_1p08V_125C | RESET_B-clear | 2 | 1 | 42 | 84 | 0 | 7 x 10 |
| sg13g2_sdfbbp_1 | ss_1p08V_125C | CLK-rising_edge | 2 | 2 | 143 | 286 | 13 | 11 x 11 |
| sg13g2_sdfbbp_1 | ss_1p08V_125C | RESET_B-clear | 2 | 1 | 26 | 52 | 0 | 7 x 10 |
| sg13g2_sdfbbp_1 | ss_1p08V_125C | SET_B-preset | 3 | 2 | 87 | 261 | 4 | 8 x 11 |
| sg13g2_dlhq_1 | ss_1p08V_125C | GATE-rising_edge | 1 | 1 | 15 | 15 | 0 | 7 x 10 |
| sg13g2_dlhq_1 | ss_1p08V_125C | D-combinational | 1 | 1 | 13 | 13 | 0 | 7 x 10 |
| sg13g2_slgcp_1 | ss_1p08V_125C | CLK-combinational | 1 | 1 | 30 | 30 | 0 | 7 x 10 |

All 54 midpoints of a 7 by 10 grid, and 54 cell centres, would be 108 points per state; the rule
checks 13 to 51 on the arcs without misses.

## The CI sample and its wall time

The two-core `.ci/run` of commit 3d5a5dd (`taskset -c 0,1`, clean clone, empty HOME, nothing
else running for most of it) ended in SIGNOFF PASS after 2,025 seconds, 33.8 minutes:

| step | ended at, s | took, s |
|---|---|---|
| installation (apt, venv, pip) | 33 | 33 |
| pending list and unit tests (535 passed) | 109 | 76 |
| `ipora run`, the four-cell sample | 1,649 | 1,540 |
| `signoff run`: lock, rebuilt, liberty, reference, logic, arcs, spec, faults | 2,025 | 376 |

The previous two-core run of the same sample took 41 minutes.

sg13g2_sdfbbp_1 stays out of the CI sample (`plan:part:ci-sample`). Run alone with seven workers
on an otherwise idle machine (`ipora run` on a copy of `config/ci.toml` with only that cell, the
tree of commit 3d5a5dd, 2026-12-22), it took 1,366 core-seconds at ff_1p32V_m40C (1,392 edges,
0.98 per edge), 2,371 at tt_1p20V_25C (2,633 edges, 0.90) and 1,912 at ss_1p08V_125C (1,950
edges, 0.98), 5,649 in all. On two cores that would add about 47 minutes to the 33.8, past the 50
that CI may take with room for the net studies. ff_1p32V_m40C alone would add about 11 minutes,
but `signoff` judges each cell of the library at every corner, so a cell written at one corner
only cannot sign off.

## The typical section of the sweep

`ipora run --config config/sweep_tt.toml --build build/sweep` on the tree that became commit 9d44e5c (2026-12-23), the
five cells at the eight corners of the typical section beside tt_1p20V_25C as one job list. It
ran with eight ngspice slots on six cores while a two-core CI run held the other two, and on all
eight after that run ended 35 minutes in: 46 minutes of wall time in all. From this run on,
core-seconds are the CPU time of the ngspice processes alone, read from each one's wait status,
because the cells share one Python process. 1,167 of the 18,099 runs were reused from folders that an
earlier step of the same run had finished with the same deck, such as a point of an arc that the
screening had run and the grid measured again.

| corner | runs | edges | core-seconds | per edge | sg13g2_sdfbbp_1 core-seconds |
|---|---|---|---|---|---|
| tt_1p20V_m40C | 2,233 | 3,062 | 1,844 | 0.60 | 1,030 |
| tt_1p20V_125C | 2,422 | 3,576 | 2,327 | 0.65 | 1,612 |
| tt_1p08V_m40C | 2,014 | 2,816 | 1,750 | 0.62 | 1,099 |
| tt_1p08V_25C | 2,520 | 3,753 | 2,539 | 0.68 | 1,789 |
| tt_1p08V_125C | 2,863 | 4,047 | 2,768 | 0.68 | 1,986 |
| tt_0p90V_m40C | 1,768 | 2,487 | 1,833 | 0.74 | 1,037 |
| tt_0p90V_25C | 1,954 | 2,716 | 1,867 | 0.69 | 1,186 |
| tt_0p90V_125C | 2,325 | 3,195 | 2,291 | 0.72 | 1,277 |
| total | 18,099 | 25,652 | 17,220 | 0.67 | |

Over the section that is 4.8 core-hours, 2,152 core-seconds per corner on average. Per cell, over the
eight corners:

| cell | core-seconds | per edge |
|---|---|---|
| sg13g2_dfrbpq_1 | 2,152 | 0.69 |
| sg13g2_dfrbp_2 | 2,700 | 0.59 |
| sg13g2_sdfbbp_1 | 11,015 | 0.87 |
| sg13g2_dlhq_1 | 884 | 0.28 |
| sg13g2_slgcp_1 | 467 | 0.22 |
