# IPORA

IPORA characterises sequential cells of the IHP SG13G2 standard-cell library as drivers of RC
interconnect. It runs ngspice on the kit's transistor netlists, which are the kit's schematic
netlists and carry no layout parasitics, so the tables do not include the wiring of the drawn
cells. It writes Liberty that OpenSTA and Yosys read. Every number in a written library comes from our own ngspice runs.

This version characterises sg13g2_dfrbpq_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_slgcp_1 in
CI, and sg13g2_sdfbbp_1 as well with `make sweep`, at the three kit corners `ff_1p32V_m40C`,
`tt_1p20V_25C` and `ss_1p08V_125C`: clock to output, asynchronous clear and preset, the latch's
data path, the clock gate, and input pin capacitance. Setup and hold are measured for
sg13g2_dfrbpq_1 at `tt_1p20V_25C` in CI, and setup, hold, recovery, removal and minimum pulse
width for all five cells at the six kit corners of `make sweep` (`config/ci.toml` says why CI
keeps the two). `make sweep` also takes the five cells to
`tt_1p50V_25C`, `ff_1p65V_m40C` and `ss_1p35V_125C`, where the kit ships tables too.
`make sweep-tt`, `make sweep-ss` and `make sweep-ff` add the five cells at the other corners of
each process section (1.20, 1.08 and 0.90 V at -40, 25 and 125 C), and CI keeps one of them,
sg13g2_dfrbpq_1 at `tt_0p90V_m40C`. Wire resistance follows each metal's temperature
coefficient. What is not built yet is listed in `signoff/pending`.

## Tools the project needs

- ngspice 45, OpenSTA (`sta`) and Yosys on `PATH`
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`
- the OpenROAD flow under `$FLOW_HOME`, whose `platforms/ihp-sg13g2/lef/sg13g2_tech.lef` gives
  the routing layers that `ipora spef` matches coordinates with. Two unit tests read it too.
- Python 3.11
- `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means that all that failed is on the pending list.

## Set-up

On a fresh machine, as root:

```
apt-get update && apt-get install -y poppler-utils make
python3.11 -m venv build/venv && build/venv/bin/python -m pip install -e '.[test]'
```

The Makefile uses `build/venv/bin/python` unless `PYTHON` is given.

## Running

```
make run      # characterise the CI sample (config/ci.toml) and write build/lib/<corner>/*.lib
make test     # pending list, unit tests, make run, make map, then signoff/ipora.toml and signoff/ci_sweep.toml
make map      # map yosys/bank.v onto the written library of each kit corner with Yosys
make sweep    # all five cells at the six corners where the kit ships tables (config/sweep.toml), outside CI
make sweep-tt # the typical section at 1.20, 1.08 and 0.90 V and -40, 25 and 125 C, outside CI
make sweep-ss # the slow section at the same supplies and temperatures, outside CI
make sweep-ff # the fast section, outside CI
```

`ipora crossover --sections tt ss ff --run TEXT` finds, for each cell, process section and output
edge, the supply at which clock-to-Q at 125 C equals that at -40 C (96.6 ps and 23.4 fF): a scan
at 0.80, 0.90, 1.08, 1.20 and 1.32 V, then 8 bisection steps in the one bracket that changes
sign, and again with `reltol` tightened by ten and the largest step halved for the resolution. It
writes `reports/crossover.md` and a plot per cell under `build/reports`; `make crossover-ci` runs
sg13g2_dfrbpq_1 Q rise at tt in CI. `ipora bench ratios --cell CELL` is the corner-ratio bench
that `signoff` runs at each corner: our tables' delay over that at `tt_1p20V_25C`, at two points
off both grids, against fresh ngspice runs at both corners. `ipora report worst-corner --libs
'build/sweep/lib/*/*.lib' --run TEXT` writes the slowest and fastest corner of each cell and arc
at 96.6 ps and 23.4 fF. It takes the corners from the sweep configurations (`--configs`,
`config/sweep*.toml` by default) and names every corner that is not included, because
`signoff/pending` keeps it out, its library lacks the cell, or no library of it was given.

`ipora run` characterises every cell and corner of its configuration side by side over one pool
of `IPORA_JOBS` ngspice slots. A run folder whose deck, files and includes are unchanged and
whose measures parsed is reused, so a stopped run starts again where it stopped.
`ipora tcq --libs 'build/sweep/lib/tt_*/*.lib'` runs each cell's clock arc at 96.6 ps and 23.4 fF
at -40, 0, 25, 85 and 125 C and each supply of the section, writes `reports/temperature.md` and a
plot per cell under `build/reports`, and holds our written tables to those runs.

The net engine works on SPEF files:

```
ipora cases                                     # write the generated nets and tests/cases/nets.csv
ipora moments tests/cases/elmore_example.spef --corner tt_1p20V_25C
                                                # Elmore delay, second moment and step slew per sink
ipora solve tests/cases/single_rc_01.spef --cell sg13g2_dfrbpq_1 --pin Q --corner tt_1p20V_25C --slew 0.0576
                                                # our transient solver with the driver model, per sink
ipora ceff tests/cases/resistive_line_01.spef --cell sg13g2_dfrbpq_1 --pin Q --corner tt_1p20V_25C --slew 0.0576
                                                # Ctotal, the pi, Ceff, the driver resistance and the ladder order
ipora dcalc tests/fixtures/gcd/gcd.spef --net _029_ --cell sg13g2_dfrbpq_1 --pin Q --corner tt_1p20V_25C --slew 0.0576
                                                # OpenSTA's delay calculators on one net with our Liberty
ipora scaling --out build/reports/scaling.json  # the solver's CPU time on nets of 10, 100 and 1,000 nodes
ipora report BENCH.json ... --scaling build/reports/scaling.json --run TEXT --scaling-run TEXT
                                                # reports/driver-model.md, solver.md and opensta.md, and
                                                # OpenSTA's error histograms as PNG under build/reports
ipora report worst-sink BENCH.json ... --run TEXT --out build/reports
                                                # slowest and fastest sink per net, edge and engine, text and CSV
ipora benches                                   # write the driver benches into signoff/ipora.toml
ipora spef tests/cases/resistive_line_01.spef --corner ss_1p08V_125C
                                                # the net with its wires at the corner's temperature,
                                                # under build/spef/CORNER/, and the resistors held at nominal
```

`moments`, `solve`, `ceff` and `dcalc` take one net: the only net of the file, or the one that
`--net NAME` names in a file of several, such as the routed gcd of `tests/fixtures/gcd`. Coupling
capacitors are grounded at their full value, and their count is printed. `dcalc` links a sink
that has a `*D` cell from a copy of the kit's Liberty that holds the receiver cells alone, and a
sink without one as a D pin of sg13g2_dfrbpq_1 from our Liberty. OpenSTA's warnings and errors
fail it, as do lines that its parser does not know.

An extracted SPEF holds wire parasitics only, so `moments`, `solve` and `ceff` load every sink by
one rule. A sink with a `*D` entry gets the capacitance of that cell's pin from our own charge
deck at the command's corner, measured once per cell, pin and corner and kept under
`build/pin_caps/`. A sink without one is the D pin of sg13g2_dfrbpq_1 at its capacitance in our
written Liberty, as in the driver benches. `--sink-cap-ff` replaces the rule at every sink, and
the command says so. Each command prints the capacitance that it added at each sink and where it
came from, in one format, so that two commands on the same net can be compared line by line. On
the gcd net `_029_` at `tt_1p20V_25C` all three print 9.5829 fF of wire and 12.1780 fF of pins
(`tests/test_cli.py`). `dcalc` leaves the pins to OpenSTA, which takes them from the Liberty that
it links, and prints per sink the value that OpenSTA used, its library and its difference from
our deck. There the kit's Liberty carries 15.4237 fF, 3.2457 fF more than our deck. `ceff` and
`dcalc` read our library of the corner under `build/lib`, which `make run` writes, or the one that
`--lib FILE` names, such as a library of `make sweep` under `build/sweep/lib`.

`ipora spef` scales each wire resistor by `1 + TC1 * (T - 300 K)` with the TC1 of its layer, which
`ipora/kit.py` reads from section 2.13 of the kit's process specification through `pdftotext`.
The layer comes from the `layer` column of `tests/cases/nets.csv` for a generated net, and for a
routed SPEF from its `*N` coordinates with the flow's technology LEF. A resistor whose layer
cannot be known keeps its nominal value and is listed. The routed gcd of `tests/fixtures/gcd`
has no coordinates, so all its resistors are held. OpenSTA is given the SPEF of its corner by
running `ipora dcalc` on the file that `ipora spef` wrote.

`ipora bench driver --cell CELL --pin PIN` is the driver bench that `signoff` runs at each kit
corner: the output stage's current table, its recorded input and fitted capacitances played back
in ngspice, our solver and the moment engine, Ceff, the cell into the RC ladder that the Ceff loop
ended on, the cell into the net's pi, and OpenSTA's delay calculators, each against the
transistor-level cell. The bench of sg13g2_dfrbpq_1 Q also runs four nets of the routed gcd, whose
sinks are logic inputs driven in the reference by their own transistor netlists. `ipora benches`
writes each bench's Ceff and ladder ratios as gating rows, except a row that `signoff/pending`
lists as `plan:part:miss-ROW`, which it writes as a stretch row until it passes. `ipora report`
refuses to write the reports while such a row is within its bound at all three kit corners, so a
miss that has been cured is removed and its row gates again.

Every driven output of the five cells has a bench: sg13g2_dfrbpq_1 Q, sg13g2_dfrbp_2 Q and Q_N,
sg13g2_sdfbbp_1 Q and Q_N, sg13g2_dlhq_1 Q and sg13g2_slgcp_1 GCLK. The latch drives Q through its
GATE arc and its D arc, which give different waveforms at its output stage, so it has a model and
a bench on each (`--arc GATE`, `--arc D`). The clock gate is recorded on CLK with GATE held high.
`signoff/ipora.toml` holds the benches of sg13g2_dfrbpq_1 Q, sg13g2_dfrbp_2 Q and Q_N and the
latch on its GATE arc at the three kit corners. The latch's D arc and the clock gate left CI for
its time budget (`config/ci.toml` gives the figure), and `signoff/sweep.toml` holds all eight
benches at the six kit corners, written by `ipora benches --config config/sweep.toml --toml
signoff/sweep.toml --lib 'build/sweep/lib/{corner}/*.lib'`. There the five newer benches gate,
and the three older ones print stretch rows, because they miss a row at `ff_1p65V_m40C` or
`ss_1p35V_125C`, which `signoff/pending` lists with the errors. `ipora report worst-sink` names every bench of `--config` that did not run at one of
`--corners`.

Our tables of two-output cells (sg13g2_dfrbp_2, sg13g2_sdfbbp_1) assume both outputs at the same
load, as they were characterised. A design that leaves Q_N open or much lighter than Q must add a
margin to Q: the cell with Q_N at 1 fF is slower than our Q table, by 14.2, 20.4 and 29.8 ps on
the rise and 9.7, 11.9 and 18.3 ps on the fall of sg13g2_dfrbp_2 Q into lumped_01 (181.8 fF) at
`ff_1p32V_m40C`, `tt_1p20V_25C` and `ss_1p08V_125C`, 2.8 to 4.3 percent. The driver bench prints
this offset, table minus cell, as `other_output_offset_*` (negative means the table is
optimistic). These figures come from `signoff run signoff/ipora.toml --only spec` on the tree
that became commit 94d30fe. For Q_N with Q open the offset is within 1.5 ps, and at
`ss_1p08V_125C` it is positive (+0.2 ps on the rise and +0.3 ps on the fall).

The constraints are searched by bisection on the offset between the constrained pin's edge and
its clock's, or on a pulse's width, with one ngspice run a trial (`ipora/cells/constraint_runs.py`).
A flip-flop trial passes when the output takes its new state with clock-to-output within 10
percent of a relaxed run's, a trial in which the output must not move passes when it stays within
10 percent of its rail, and the latch's setup is timed from its D edge. Each point is seeded from
its measured neighbours and resolved to 1 ps in at most 14 steps. The tables start on the kit's
`CONSTRAINT_4x4` and `mpw_CONSTRAINT_4x4` index, `index_1` the constrained pin's slew, and are
refined as the delay tables are: where interpolation between measured points misses a direct
search by more than 5 percent or 2 ps, the midpoint joins that table's own index. Each cell's run
report gives every point's runs, last bracket and CPU time, and each table's refinement rounds.
`ipora bench constraints --cell CELL`, run by `signoff`, compares the written tables with direct
searches at points that refinement never checks. `make sweep` then checks
that OpenSTA reads the kit's whole Liberty and ours with no warning at each kit corner
(`python -m ipora.opensta.whole_kit`) and writes the comparison with the kit's tables
(`python -m ipora.reports.constraint_report`, committed as `reports/constraints.md`).
`python -m ipora.opensta.whole_kit gcd --lib FILE` times the routed gcd's flip-flops with the
kit's Liberty alone and with ours read after it, and prints the worst setup and hold slack of
each. `ipora constraints dry-run --cell CELL --corner CORNER` counts and prices a sample's runs on
the kit's tables before it goes into CI (`reports/constraint-dry-run.md`).

`make test` is what CI runs (`.ci/run`). Its sign-off step runs `signoff/ipora.toml` and then
`signoff/ci_sweep.toml`, the one sweep corner of the CI sample. It prints `signoff/pending` and fails if that list holds
an accuracy gate. It also fails when the last line of either sign-off is neither `SIGNOFF PASS`
nor `SIGNOFF OPEN`. `make unit` runs the unit tests alone, and `make signoff` the sign-off alone.

A run writes one folder per ngspice run under `build/runs/`, a JSON report per cell and corner
under `build/reports/`, and the libraries under `build/lib/`. `IPORA_JOBS` sets the number of
parallel ngspice processes, which defaults to one per core.

## Layout

The package is laid out by stage, from the kit down to the reports. A module imports from its own
stage and the stages above it in this table, never from one below, and `tests/test_layers.py`
holds that rule.

| path | contents |
|---|---|
| `ipora/kit.py`, `corners.py`, `pending.py` | kit paths, the CDL check, Liberty header facts, LEF areas, metal TC1; corner names and sets; the pending list |
| `ipora/run/` | deck rendering, run folders, the ngspice runner and its parsing (`spice.py`), the one job list (`joblist.py`), and `decks/`, the SPICE deck templates |
| `ipora/cells/` | tables, Liberty logic, arcs as pin sequences, characterisation, the constraint pass rules, trials and searches and their dry run, the Liberty writer and reader, the Yosys mapping check |
| `ipora/nets/` | RC trees (`rc.py`), the SPEF reader and writer (`spef.py`), the net generator, moments, the transient solver, Ceff and the ladder, wire temperature, the receiver cells and the sink loads of the net commands (`loads.py`) |
| `ipora/drivers/` | the driver model (output stage, current table, input waveform) and its ngspice playback |
| `ipora/opensta/` | OpenSTA runs: the SPEF read check, `report_dcalc` on one net, the read of the kit's whole Liberty beside ours and the gcd's setup and hold checks |
| `ipora/studies/` | clock-to-Q against temperature and the crossover search |
| `ipora/benches/` | the signoff benches: bench points, the reference decks, the driver model, one check per engine, the driver bench that runs them, the corner-ratio bench, and the rows they write |
| `ipora/reports/` | the driver-model, solver and OpenSTA reports, the worst-sink and worst-corner reports, and our constraint tables against the kit's |
| `ipora/cli.py` | the `ipora` command |
| `config/` | the CI sample (`ci.toml`), `sweep.toml` and the three sweep sections |
| `signoff/` | `ipora.toml` and the other sign-off configurations, the locked limits, and `pending` |
| `liberty/` | the committed Liberty sample, written by `make run` and compared with the rebuilt one by signoff |
| `sta/` | OpenSTA Tcl, among them the SPEF read check and the `report_dcalc` script |
| `yosys/` | the mapping script and the design it maps |
| `tests/` | pytest, one test file per module; `tests/cases` holds the generated nets, `tests/fixtures/gcd` the routed gcd, `tests/faults` the deliberate-bug patches |
| `doc/` | design notes and the project's table of design-review findings |
| `reports/` | short committed reports, each naming the run that made it |
