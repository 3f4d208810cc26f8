# saker-clock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
OUT := build/signoff/pll
DEV := build/dev

.PHONY: run test pytest signoff wires plots lock clean

# Run the loop at the typical corner and print its figures
run:
	$(SIGNOFF) sim $(CONFIG) vco loop --corner tt --out $(DEV)/tt
	cat $(DEV)/tt/spec/table.md

# Unit tests, then the whole sign-off run
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Sweep with doubled wire loads, in place of a layout
wires:
	$(SIGNOFF) run $(CONFIG) -D wire=double --out build/signoff/pll-wires

# Plots from the typical-corner run of 'make run'
plots:
	$(PYTHON) bench/plots.py $(DEV)/tt doc/plots

# Refresh the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
