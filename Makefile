PYTHON = .venv/bin/python
PACKAGES = .venv/installed

.PHONY: all cells lib kitref upset check-upset-hand block datasheets docs views table test signoff check release clean

all: cells

# a machine without .venv gets it here, and a changed requirements.txt installs again, so that make and
# make check are all the set-up it needs
$(PACKAGES): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# GDS into build/gds and LEF into build/lef, which keep the views of the cells built in this run only
cells: | $(PACKAGES)
	$(PYTHON) -m exsyl.build

# The library's timing views rebuilt beside the committed ones, for the rebuilt check, and the central set's
# Liberty into build/lib/central from the same runs. Cells not drawn yet are left out while their pending
# rows stand.
lib: cells
	cells=$$($(PYTHON) -m exsyl.pending signoff/exsyl.toml) && signoff extract signoff/exsyl.toml $$cells
	$(PYTHON) -m exsyl.characterize signoff/exsyl.toml --also signoff/central.toml --out build/lib
	$(PYTHON) -m exsyl.verilog signoff/exsyl.toml --libs build/lib --out build/verilog

kitref: | $(PACKAGES)
	signoff extract signoff/kitref.toml
	$(PYTHON) -m exsyl.characterize signoff/kitref.toml --out build/kitref

# critical charge of every node of the library's cells and of their kit cells
upset: cells
	cells=$$($(PYTHON) -m exsyl.pending signoff/exsyl.toml) && signoff extract signoff/exsyl.toml $$cells
	signoff extract signoff/kitref.toml
	$(PYTHON) -m exsyl.upset signoff/exsyl.toml

# the study's figure beside the hand deck benches/upset_hand_inv_1.sp, which the fault upset_pulse_constants_swapped runs
check-upset-hand: | $(PACKAGES)
	$(PYTHON) -m exsyl.upset hand

# the counter on exsyl clock buffers, and the same counter on kit buffers for doc/block.rst
block: cells
	$(PYTHON) -m exsyl.block build signoff/central.toml
	$(PYTHON) -m exsyl.block build signoff/central.toml --clock kit

# the bench rows of each clock buffer from signoff sim, then one datasheet a cell beside the committed ones
BENCHES = clkbuf_4_balance

datasheets: lib upset
	for bench in $(BENCHES); do signoff sim signoff/exsyl.toml $$bench || exit 1; done
	$(PYTHON) -m exsyl.datasheet signoff/exsyl.toml --out build/datasheets

docs: | $(PACKAGES)
	$(PYTHON) -m sphinx -W --keep-going -q -b html doc build/doc

# refuses while signoff/pending holds a row, since signoff reads only the rows of its own configuration
release: | $(PACKAGES)
	$(PYTHON) -m exsyl.release

# the committed views, which no other rule writes
views: cells
	cp build/lef/*.lef lef/
	cells=$$($(PYTHON) -m exsyl.pending signoff/exsyl.toml) && signoff extract signoff/exsyl.toml $$cells
	$(PYTHON) -m exsyl.characterize signoff/exsyl.toml --also signoff/central.toml --out lib
	$(PYTHON) -m exsyl.verilog signoff/exsyl.toml --libs lib --out verilog

table: | $(PACKAGES)
	$(PYTHON) tech/read_deck.py

test: | $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: cells lib kitref upset block datasheets
	signoff run signoff/central.toml
	signoff run signoff/exsyl.toml
	signoff run signoff/kitref.toml

STAGES = cells lib kitref upset block datasheets docs test signoff

# Each stage runs in a make of its own so that its wall time can be printed. The -o of each stage
# already run keeps a later stage from running it again as a prerequisite, so cells is built once.
check:
	@finished=; for stage in $(STAGES); do \
		started=$$(date +%s); \
		if ! $(MAKE) --no-print-directory $$finished $$stage; then \
			echo "stage $$stage: failed after $$(( $$(date +%s) - started )) s"; \
			exit 1; \
		fi; \
		echo "stage $$stage: $$(( $$(date +%s) - started )) s"; \
		finished="$$finished -o $$stage"; \
	done

clean:
	rm -rf build
