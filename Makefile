# saker-clock

SIGNOFF ?= signoff
HOST_PYTHON ?= python3
CONFIG := signoff/pll.toml
OUT := build/signoff/pll
DEV := build/dev
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed.stamp
RUN ?= signoff run $(CONFIG)
RUN_BENCHES := vco loop
CROSSING_JOBS ?= 4

# Put the environment first on PATH, because signoff starts the benches as python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run test pytest signoff tables wires plots crossings lock clean

# Run the oscillator and the loop at the typical corner, then print their table and the missed rows.
# signoff sim exits with 1 for a missed row too, so only a status above 1 stops here. A bench that could
# not run leaves a row without a value, on which tables.py fails.
run: $(STAMP)
	$(SIGNOFF) sim $(CONFIG) $(RUN_BENCHES) --corner tt --out $(DEV)/tt; test $$? -le 1
	cat $(DEV)/tt/spec/table.md
	$(PYTHON) bench/tables.py --missed $(DEV)/tt/spec/values.csv $(addprefix --bench ,$(RUN_BENCHES)) --corner tt

# Unit tests, then the whole sign-off run
test: pytest signoff

# pytest exits with 5 when it collects nothing, which must fail too
pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make: pytest collected no tests"; fi; \
	exit $$status

signoff: $(STAMP)
	$(SIGNOFF) run $(CONFIG)

# Results tables of README.md and doc/datasheet.md from the last sign-off run
tables: $(STAMP)
	$(PYTHON) bench/tables.py $(OUT)/spec/values.csv --run "$(RUN)" README.md doc/datasheet.md

# Sweep with doubled wire loads, in place of a layout: every row of the sign-off again, then the table against
# the last single-load run in $(OUT). The planted faults are left out, since they judge the benches and not
# the wires. signoff run exits with 1 when a row is missed, which the table records.
WIRES := build/signoff/pll-wires
COMMIT = $(shell git rev-parse --short HEAD)
wires: $(STAMP)
	test -f $(OUT)/spec/values.csv || { echo "make: run make signoff first, for the single-load figures"; exit 1; }
	$(SIGNOFF) run $(CONFIG) -D wire=double --only spec --out $(WIRES); test $$? -le 1
	$(PYTHON) bench/wires.py $(OUT)/spec/values.csv $(WIRES)/spec/values.csv doc/wire_sweep.md \
		--single-run "signoff run $(CONFIG) of $(COMMIT)" --double-run "signoff run $(CONFIG) -D wire=double --only spec of $(COMMIT)"

# Plots from the typical-corner run of 'make run'
plots: $(STAMP)
	$(PYTHON) bench/plots.py $(DEV)/tt doc/plots

# Each block's shortest bench at the corner crossings, CROSSING_JOBS runs at a time, outside CI, then doc/crossings.md
crossings: $(STAMP)
	$(PYTHON) bench/crossings.py all build/crossings -j $(CROSSING_JOBS)

# Build the Python environment whenever requirements.txt changes
$(STAMP): requirements.txt
	test -x $(PYTHON) || $(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Refresh the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
