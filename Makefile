PYTHON ?= build/venv/bin/python
IPORA = $(PYTHON) -m ipora.cli
CONFIG ?= config/ci.toml

.PHONY: setup run unit map crossover-ci signoff pending test sweep sweep-tt sweep-ss sweep-ff clean

setup:
	python3.11 -m venv build/venv
	$(PYTHON) -m pip install -e '.[test]'

run:
	$(IPORA) run --config $(CONFIG)

unit:
	$(PYTHON) -m pytest -q

# the libraries of the kit corners, which hold every cell that the check design instantiates; the
# sweep corner's library holds sg13g2_dfrbpq_1 alone
KIT_CORNERS = ff_1p32V_m40C tt_1p20V_25C ss_1p08V_125C

map:
	$(IPORA) map $(foreach corner,$(KIT_CORNERS),build/lib/$(corner)/*.lib)

# the crossover of one edge at the typical section, as CI's check that the search closes
CROSSOVER_RUN ?= make crossover-ci

crossover-ci:
	$(IPORA) crossover --config config/ci.toml --cells sg13g2_dfrbpq_1 --sections tt --outputs Q --edges rise \
		--out build/reports/crossover_ci.md --plots build/reports/crossover_ci --build build/crossover \
		--run "$(CROSSOVER_RUN)"

signoff:
	mkdir -p build
	signoff run signoff/ipora.toml | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }
	signoff run signoff/ci_sweep.toml | tee build/signoff_ci_sweep.txt
	@tail -n 1 build/signoff_ci_sweep.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

pending:
	$(IPORA) pending signoff/pending

test: pending unit run map crossover-ci signoff

# the five cells at the six corners where the kit ships tables, outside CI
SWEEP_KIT_CORNERS = ff_1p32V_m40C tt_1p20V_25C ss_1p08V_125C ff_1p65V_m40C tt_1p50V_25C ss_1p35V_125C

sweep:
	$(IPORA) run --config config/sweep.toml --build build/sweep
	$(IPORA) map --build build/sweep $(foreach corner,$(SWEEP_KIT_CORNERS),build/sweep/lib/$(corner)/*.lib)
	signoff run signoff/sweep.toml | tee build/sweep/signoff.txt
	@tail -n 1 build/sweep/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }
	$(PYTHON) -m pytest -q -m sweep tests/test_whole_kit.py
	$(PYTHON) -m ipora.reports.constraint_report --libs 'build/sweep/lib/*/*.lib' --reports build/sweep/reports \
		--out build/sweep/reports/constraints.md

# the typical section of the supply and temperature sweep, outside CI; a stopped run starts again
# where it stopped, since finished runs are reused
sweep-tt:
	$(IPORA) run --config config/sweep_tt.toml --build build/sweep
	$(IPORA) map --build build/sweep build/sweep/lib/tt_*/*.lib
	signoff run signoff/sweep_tt.toml | tee build/sweep/signoff_tt.txt
	@tail -n 1 build/sweep/signoff_tt.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

# the slow and fast sections of the sweep, outside CI, resumable as sweep-tt is
sweep-ss:
	$(IPORA) run --config config/sweep_ss.toml --build build/sweep
	$(IPORA) map --build build/sweep build/sweep/lib/ss_*/*.lib
	signoff run signoff/sweep_ss.toml | tee build/sweep/signoff_ss.txt
	@tail -n 1 build/sweep/signoff_ss.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

sweep-ff:
	$(IPORA) run --config config/sweep_ff.toml --build build/sweep
	$(IPORA) map --build build/sweep build/sweep/lib/ff_*/*.lib
	signoff run signoff/sweep_ff.toml | tee build/sweep/signoff_ff.txt
	@tail -n 1 build/sweep/signoff_ff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

clean:
	rm -rf build
