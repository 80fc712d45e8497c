PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CELLS = $(shell $(PYTHON) -c "from exsyl import build; print(' '.join(sorted(build.cells())))")

.PHONY: all cells views table test signoff check clean

all: cells

cells:
	$(PYTHON) -m exsyl.build
	$(PYTHON) -m exsyl.lef --out build/lef $(CELLS)

views:
	$(PYTHON) -m exsyl.lef $(CELLS)

table:
	$(PYTHON) tech/read_deck.py

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/central.toml
	signoff run signoff/exsyl.toml

check: cells test signoff

clean:
	rm -rf build
