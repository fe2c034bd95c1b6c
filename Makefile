PYTHON ?= build/venv/bin/python
IPORA = $(PYTHON) -m ipora.cli
CONFIG ?= config/ci.toml

.PHONY: setup run unit signoff pending test clean

setup:
	python3.11 -m venv build/venv
	$(PYTHON) -m pip install -e '.[test]'

run:
	$(IPORA) run --config $(CONFIG)

unit:
	$(PYTHON) -m pytest -q

signoff:
	mkdir -p build
	signoff run signoff/ipora.toml | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass" >&2; exit 1; }

pending:
	$(IPORA) pending signoff/pending

test: pending unit run signoff

clean:
	rm -rf build
