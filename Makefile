PYTHON = .venv/bin/python
PACKAGES = .venv/installed

.PHONY: all cells views table test signoff check clean

all: cells

# a machine without .venv gets it here, so that make and make check are all the set-up it needs
$(PACKAGES):
	python3 -m venv .venv
	.venv/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

cells: | $(PACKAGES)
	$(PYTHON) -m exsyl.build
	$(PYTHON) -m exsyl.lef --out build/lef

views: | $(PACKAGES)
	$(PYTHON) -m exsyl.lef

table: | $(PACKAGES)
	$(PYTHON) tech/read_deck.py

test: | $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/central.toml
	signoff run signoff/exsyl.toml

check: cells test signoff

clean:
	rm -rf build
