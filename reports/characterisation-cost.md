# Characterisation cost

CPU time is the user and system time of the ngspice processes and of the Python process, as
`ipora run` records it in `build/reports/summary.json`. The runs below were made on 2026-12-22
with eight workers (`IPORA_JOBS=8`) on an eight-core machine, on the working tree that became
commit e77955f. Eight processes on eight cores, and at times a `signoff run` beside them, make
each run somewhat slower than on a quiet core, so these figures are likely above what CI spends.

## The five cells at the three kit corners

`ipora run` with the settings now in `config/sweep.toml` (before `left_out` was added), build
folder outside the repository. It took 32 minutes of wall time.

| cell | corner | runs | edges | core-seconds | core-seconds per edge | pilot and halving edges | settling window, ns/pF |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | ff_1p32V_m40C | 189 | 279 | 288 | 1.03 | 15 | 13.0 |
| sg13g2_dfrbp_2 | ff_1p32V_m40C | 286 | 385 | 403 | 1.05 | 15 | 6.5 |
| sg13g2_sdfbbp_1 | ff_1p32V_m40C | 679 | 816 | 1185 | 1.45 | 20 | 13.0 |
| sg13g2_dlhq_1 | ff_1p32V_m40C | 176 | 352 | 183 | 0.52 | 20 | 13.0 |
| sg13g2_slgcp_1 | ff_1p32V_m40C | 110 | 220 | 120 | 0.54 | 10 | 13.0 |
| sg13g2_dfrbpq_1 | tt_1p20V_25C | 189 | 279 | 340 | 1.22 | 15 | 20.2 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | 307 | 429 | 496 | 1.16 | 15 | 10.1 |
| sg13g2_sdfbbp_1 | tt_1p20V_25C | 1020 | 1281 | 2165 | 1.69 | 20 | 20.2 |
| sg13g2_dlhq_1 | tt_1p20V_25C | 176 | 352 | 231 | 0.66 | 20 | 20.2 |
| sg13g2_slgcp_1 | tt_1p20V_25C | 97 | 194 | 133 | 0.68 | 10 | 20.2 |
| sg13g2_dfrbpq_1 | ss_1p08V_125C | 269 | 361 | 657 | 1.82 | 15 | 31.2 |
| sg13g2_dfrbp_2 | ss_1p08V_125C | 315 | 439 | 597 | 1.36 | 15 | 15.7 |
| sg13g2_sdfbbp_1 | ss_1p08V_125C | 1146 | 1515 | 3288 | 2.17 | 20 | 31.2 |
| sg13g2_dlhq_1 | ss_1p08V_125C | 174 | 348 | 245 | 0.70 | 20 | 31.2 |
| sg13g2_slgcp_1 | ss_1p08V_125C | 101 | 202 | 153 | 0.76 | 10 | 31.2 |
| total | | 5234 | 7452 | 10485 | 1.41 | | |

sg13g2_sdfbbp_1 costs the most because its clear and preset arcs have sixteen side states each,
screened at four grid corners, and two or three of them are measured over the whole grid. At
ss_1p08V_125C the runs are longest because the output time constant, and with it the settling
window, is about 1.5 times that at tt_1p20V_25C.

## The CI sample

The five-cell set took 175 core-minutes, past the 100 that CI may spend, so `config/ci.toml`
leaves sg13g2_sdfbbp_1 to `make sweep`. `ipora run --config config/ci.toml`, eight workers,
17 minutes of wall time:

| cell | corner | runs | edges | core-seconds | core-seconds per edge | pilot and halving edges | settling window, ns/pF |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | ff_1p32V_m40C | 189 | 279 | 411 | 1.47 | 15 | 13.0 |
| sg13g2_dfrbp_2 | ff_1p32V_m40C | 286 | 385 | 501 | 1.30 | 15 | 6.5 |
| sg13g2_dlhq_1 | ff_1p32V_m40C | 176 | 352 | 240 | 0.68 | 20 | 13.0 |
| sg13g2_slgcp_1 | ff_1p32V_m40C | 110 | 220 | 153 | 0.69 | 10 | 13.0 |
| sg13g2_dfrbpq_1 | tt_1p20V_25C | 189 | 279 | 438 | 1.57 | 15 | 20.2 |
| sg13g2_dfrbp_2 | tt_1p20V_25C | 307 | 429 | 439 | 1.02 | 15 | 10.1 |
| sg13g2_dlhq_1 | tt_1p20V_25C | 176 | 352 | 202 | 0.57 | 20 | 20.2 |
| sg13g2_slgcp_1 | tt_1p20V_25C | 97 | 194 | 177 | 0.91 | 10 | 20.2 |
| sg13g2_dfrbpq_1 | ss_1p08V_125C | 269 | 361 | 796 | 2.21 | 15 | 31.2 |
| sg13g2_dfrbp_2 | ss_1p08V_125C | 315 | 439 | 632 | 1.44 | 15 | 15.7 |
| sg13g2_dlhq_1 | ss_1p08V_125C | 174 | 348 | 309 | 0.89 | 20 | 31.2 |
| sg13g2_slgcp_1 | ss_1p08V_125C | 101 | 202 | 225 | 1.11 | 10 | 31.2 |
| total | | 2389 | 3840 | 4522 | 1.18 | | |

## Wall time

`.ci/run` on a clean clone of e77955f with an empty HOME, pinned to two cores
(`taskset -c 0,1`), took 41 min 10 s and 70.6 core-minutes of user time. That is within the
60 minutes that CI may take, with about 19 minutes to spare.

## Print step and settling window

Both now follow the drive of each cell at each corner. A pilot run per arc at 1.5 pF, with a
window of 60 ns per pF, measures the output transitions. The slowest sets the settling window to
seven time constants, and the fastest sets the print step to 0.6 ps plus 0.08 of its time
constant at the load, capped at 4 ps. The steps of the first runs (1 ps, 0.2 ps per fF, 5 ps cap)
failed the halving check at ff_1p32V_m40C. Halving moved the Q rise transition of
sg13g2_dfrbpq_1 at 18.6 ps and 1 fF by 0.59 percent, and a 5 ps cap moved its CLK to Q fall at
39 fF by 0.23 percent. The fixed window of 15 ns per pF was too short at ss_1p08V_125C, where
the time constant of sg13g2_dlhq_1 at 1.5 pF is 6.7 ns.

## Against the budget

The plan assumed 0.55 core-seconds per edge and about 4,400 edges for five cells at three
corners. We measure 1.2 to 1.4 core-seconds per edge, and 7,452 edges, because sg13g2_sdfbbp_1
measures several side states over the whole grid. The CI sample takes about 75 core-minutes of
characterisation. Adding any corner to it, or sg13g2_sdfbbp_1 at one corner (19 to 55
core-minutes), would need the edge cost to come down first.
