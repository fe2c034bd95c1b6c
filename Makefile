PYTHON ?= build/venv/bin/python
IPORA = $(PYTHON) -m ipora.cli
CONFIG ?= config/ci.toml

.PHONY: setup run unit map signoff pending test sweep sweep-tt clean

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

signoff:
	mkdir -p build
	signoff run signoff/ipora.toml | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }
	signoff run signoff/ci_sweep.toml | tee build/signoff_ci_sweep.txt
	@tail -n 1 build/signoff_ci_sweep.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

pending:
	$(IPORA) pending signoff/pending

test: pending unit run map signoff

# the five cells at the three kit corners, outside CI
sweep:
	$(IPORA) run --config config/sweep.toml --build build/sweep
	$(IPORA) map --build build/sweep build/sweep/lib/*/*.lib
	signoff run signoff/sweep.toml | tee build/sweep/signoff.txt
	@tail -n 1 build/sweep/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

# the typical section of the supply and temperature sweep, outside CI; a stopped run starts again
# where it stopped, since finished runs are reused
sweep-tt:
	$(IPORA) run --config config/sweep_tt.toml --build build/sweep
	$(IPORA) map --build build/sweep build/sweep/lib/tt_*/*.lib
	signoff run signoff/sweep_tt.toml | tee build/sweep/signoff_tt.txt
	@tail -n 1 build/sweep/signoff_tt.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

clean:
	rm -rf build
